# ISI UNDER MISMATCH, OUTSIDE CI
# `make isi-mismatch` writes doc/runs/isi_mismatch.md from the run folders, so
# that a sample that gave no value stands in the record with its reason. The
# target fails when the run fails or any sample of either bench gave no value.
ISI_MISMATCH_JOBS ?= 4
ISI_MISMATCH_OUT   = $(BUILD)/signoff/isi_mismatch

.PHONY: isi-mismatch
isi-mismatch: all
	@mkdir -p doc/runs
	@echo "signoff run sweeps/isi_mismatch.toml -j $(ISI_MISMATCH_JOBS), log in $(BUILD)/isi_mismatch.log"
	@commit=$$(git describe --always --dirty); started=$$(date -u '+%Y-%m-%d %H:%M'); \
	/usr/bin/time -f '%e %U %S' -o $(BUILD)/isi_mismatch.time \
	  signoff run sweeps/isi_mismatch.toml -j $(ISI_MISMATCH_JOBS) >$(BUILD)/isi_mismatch.log 2>&1; status=$$?; \
	tail -n 3 $(BUILD)/isi_mismatch.log; \
	$(PYTHON) -c "$$ISI_MISMATCH_RECORD" $(ISI_MISMATCH_OUT) $(BUILD)/isi_mismatch.log $(BUILD)/isi_mismatch.time \
	  "$$started" "$$commit" $(ISI_MISMATCH_JOBS) doc/runs/isi_mismatch.md || status=1; \
	exit $$status

# The samples and seeds follow sweeps/isi_mismatch.toml.
define ISI_MISMATCH_RECORD
import re
import sys
from pathlib import Path

out, log, timing, started, commit, jobs, record = sys.argv[1:]
ISI_SAMPLES = {"tt": 20, "slow": 6, "fast": 6}
MODEL_SEEDS = (1, 2)
LIMIT = 0.02


def figures(bench, corner, sample):
    path = Path(out, "spec", bench, f"{corner}_sample_{sample}", "command.log")
    try:
        text = path.read_text()
    except OSError:
        return {}, f"no {path}"
    values = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)", text):
        try:
            values[name] = float(value)
        except ValueError:
            pass
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return values, f"{lines[-1][:160] if lines else 'empty log'} ({path})"


def cell(value, digits):
    return "failed" if value is None else f"{value:.{digits}f}"


failures = []


def read(bench, corner, sample, names):
    values, reason = figures(bench, corner, sample)
    if not all(name in values for name in names):
        failures.append(f"{bench} at {corner} sample {sample}: {reason}")
    return [values.get(name) for name in names]


isi = {(corner, sample): read("isi", corner, sample, ["diff_pct"])[0]
       for corner, count in ISI_SAMPLES.items() for sample in range(1, count + 1)}
model = {(corner, seed): read("model", corner, seed, ["net_charge_fc", "isi_pct", "sndr_db"])
         for corner in ISI_SAMPLES for seed in MODEL_SEEDS}

wall, user, system = map(float, Path(timing).read_text().split()[-3:])
verdict = Path(log).read_text().strip().split("\n")[-1]

lines = [
    "# ISI under mismatch",
    "",
    "The isi bench runs the whole DAC with its stimulus logic through patterns 0101 and 0011 and reads the difference "
    f"of their mean outputs, which the specification holds to {LIMIT}% FS. Here it runs with 20 mismatch samples at tt "
    "and 6 at slow and fast, and the model bench runs at samples 1 and 2 of each corner. fts_bias, fts_drivers and "
    "fts_tia are simulated from their schematics and fts_array from its merged extraction, as in signoff/furtapstim.toml.",
    "",
    f"Written by `make isi-mismatch` from the run folders of `signoff run sweeps/isi_mismatch.toml -j {jobs}`, "
    f"started {started} UTC on {commit}: {wall / 60:.1f} minutes, {(user + system) / 60:.1f} CPU-minutes.",
    f"Verdict: {verdict}",
    "",
    "## Transistors",
    "",
    "| Corner | Samples | Least (% FS) | Greatest (% FS) | Over the limit | No value |",
    "|---|---|---|---|---|---|",
]
for corner, count in ISI_SAMPLES.items():
    read_values = [isi[corner, sample] for sample in range(1, count + 1) if isi[corner, sample] is not None]
    least = cell(min(read_values), 5) if read_values else "none"
    greatest = cell(max(read_values), 5) if read_values else "none"
    over = sum(value > LIMIT for value in read_values)
    lines.append(f"| {corner} | {count} | {least} | {greatest} | {over} | {count - len(read_values)} |")

lines += [
    "",
    "## Model beside the isi bench",
    "",
    "Sample k of a row runs with `.option seed=k` and the kit's mismatch models, and a run outside the samples has no "
    "mismatch at all, so samples 1 and 2 of the model bench take the seeds of samples 1 and 2 of the isi bench. They do "
    "not take the same mismatch. ngspice draws each device's mismatch in the order of the deck: the isi deck places the "
    "stimulus fixture's kit buffers and then bias, drivers, array and TIA, while the model's block simulations place "
    "bias, array and TIA and then the drivers. At each seed the two columns are independent draws of the same "
    "distribution, so only their spreads compare.",
    "",
    "| Corner | Seed | Model q (fC) | Model isi_pct (% FS) | Model SNDR (dB) | isi bench diff_pct (% FS) |",
    "|---|---|---|---|---|---|",
]
for corner in ISI_SAMPLES:
    for seed in MODEL_SEEDS:
        charge, pattern, sndr = model[corner, seed]
        lines.append(f"| {corner} | {seed} | {cell(charge, 3)} | {cell(pattern, 5)} | {cell(sndr, 2)} | {cell(isi[corner, seed], 5)} |")

lines += ["", "## Every sample of the isi bench", "", "| Sample | " + " | ".join(ISI_SAMPLES) + " |",
          "|---|" + "---|" * len(ISI_SAMPLES)]
for sample in range(1, max(ISI_SAMPLES.values()) + 1):
    cells = [cell(isi[corner, sample], 5) if sample <= count else "" for corner, count in ISI_SAMPLES.items()]
    lines.append(f"| {sample} | " + " | ".join(cells) + " |")

lines += ["", "## Runs that gave no value", ""]
lines += [f"- {failure}" for failure in failures] or ["None."]
Path(record).write_text("\n".join(lines) + "\n")
print(f"{record}: {len(failures)} runs gave no value")
sys.exit(1 if failures else 0)
endef
export ISI_MISMATCH_RECORD
