import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from furtapstim import ciff, vectors  # noqa: E402

RTL = ["fts_stim.sv", "fts_stim_source.sv", "fts_sine_rom.sv", "fts_ciff.sv", "fts_settle.sv"]
MODEL = ROOT / "model" / "fts_dac_model.sv"
LOGIC_BENCH = ROOT / "tb" / "fts_logic_tb.sv"
RESET_BENCH = ROOT / "tb" / "fts_reset_tb.sv"
# two per vector case, four for each long run with a trim change and three for the other
LOGIC_CHECKS = 2 * len(vectors.CASES) + 4 + 4 + 3
RUN_LIMIT_S = 600  # far above a normal run; a hung simulator is a failure, never a pass

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# Any of these would give a register a value before its reset.
HIDDEN_START = [
    (re.compile(r"\binitial\b"), "initial block"),
    (re.compile(r"^\s*(bit|byte|shortint|int|longint)\b(?!\s*')"), "two-state variable"),
    (re.compile(r"^\s*(logic|reg)\b[^;]*[^=!<>]=[^=]"), "declaration with a value"),
]


class BenchError(RuntimeError):
    pass


# REPORT PARSING


def figures_of(text):
    """Every 'name = value' line, in order, as (name, raw value) pairs."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), match.group(2)))
    return found


def count_of(text, name, last=False):
    """The integer figure NAME of a report; with last, it must be the last figure."""
    found = figures_of(text)
    values = [value for key, value in found if key == name]
    if len(values) != 1:
        raise BenchError(f"report gives {name} {len(values)} times, expected once")
    if last and found[-1][0] != name:
        raise BenchError(f"{name} is not the last figure of the report")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{name} = {values[0]} is not a count")
    return int(values[0])


def failed_checks(text):
    return [line for line in text.splitlines() if line.startswith("FAIL ")]


def parse_logic_report(text, checks=LOGIC_CHECKS):
    """Return (failures, failed check lines); raise BenchError if the report is incomplete."""
    failures = count_of(text, "failures", last=True)
    if count_of(text, "checks") != checks:
        raise BenchError(f"bench ran {count_of(text, 'checks')} checks instead of {checks}")
    failed = failed_checks(text)
    if len(failed) != failures:
        raise BenchError(f"report counts {failures} failures but names {len(failed)}")
    return failures, failed


def parse_reset_report(text):
    if count_of(text, "known_before_reset") != 0:
        raise BenchError("outputs are known before reset, so an initial value hides the reset test")
    return count_of(text, "reset_unknowns", last=True)


# INPUTS


def hidden_start_lines(paths):
    found = []
    for path in paths:
        for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
            code = line.split("//")[0]
            if re.search(r"\b(localparam|parameter|assign)\b", code):
                continue
            for pattern, what in HIDDEN_START:
                if pattern.search(code):
                    found.append(f"{path}:{number}: {what}")
    return found


def write_vector_inputs(case_folder, folder):
    """Check every vector file and write the bench's case list and expected bits."""
    lines = []
    bits = []
    for name in vectors.CASES:
        settings, values = vectors.read_vectors(case_folder / vectors.VECTOR_FOLDER / f"{name}.txt")
        fields = [ciff.MODES[settings["mode"]]] + [settings[key] for key in vectors.SETTINGS[1:]] + [len(bits)]
        lines.append(" ".join([name] + [str(field) for field in fields]))
        bits.extend(int(value) for value in values)
    (folder / "cases.txt").write_text("\n".join(lines) + "\n")
    (folder / "expected.mem").write_text("\n".join(str(bit) for bit in bits) + "\n")
    return len(bits)


# SIMULATION


def run_tool(command, folder, log_name):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {RUN_LIMIT_S} s") from None
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited {result.returncode}:\n{(result.stdout + result.stderr)[-2000:]}")
    return result.stdout


def compile_bench(bench, top, rtl_folder, folder, extra=()):
    sources = [str(Path(rtl_folder) / name) for name in RTL] + [str(path) for path in extra]
    for path in sources + [str(bench)]:
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    image = folder / f"{top}.vvp"
    run_tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image), str(bench)] + sources,
             folder, f"{top}.iverilog.log")
    return image


def logic_bench(folder, rtl_folder=ROOT / "rtl", case_folder=ROOT / "tests" / "cases", bench=LOGIC_BENCH,
                model=MODEL):
    folder = Path(folder)
    case_folder = Path(case_folder)
    folder.mkdir(parents=True, exist_ok=True)
    total = write_vector_inputs(case_folder, folder)
    parameters = case_folder / vectors.MODEL_FILE
    span = vectors.model_span(parameters)

    image = compile_bench(bench, "fts_logic_tb", rtl_folder, folder, [model])
    text = run_tool(["vvp", "-n", str(image), "+vectors=cases.txt", "+expected=expected.mem", f"+expected_bits={total}",
                     f"+model_params={parameters}", f"+model_span={span:.9g}", "+model_seed=1"],
                    folder, "logic.log")
    return parse_logic_report(text)


def reset_test(folder, rtl_folder=ROOT / "rtl", bench=RESET_BENCH):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    hidden = hidden_start_lines(Path(rtl_folder) / name for name in RTL)
    if hidden:
        raise BenchError("registers could start known:\n" + "\n".join(hidden))
    image = compile_bench(bench, "fts_reset_tb", rtl_folder, folder)
    text = run_tool(["vvp", "-n", str(image)], folder, "reset.log")
    return parse_reset_report(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/logic.py")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    start = time.perf_counter()
    try:
        failures, failed = logic_bench(Path(folder) / "logic")
        unknowns = reset_test(Path(folder) / "reset")
    except (BenchError, vectors.VectorError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(item.ru_utime + item.ru_stime for item in usage)
    print(f"logic bench: {time.perf_counter() - start:.1f} s, {cpu:.1f} s of CPU", file=sys.stderr)

    for line in failed:
        print(line)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
