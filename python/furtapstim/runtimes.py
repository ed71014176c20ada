"""Wall time of every bench run in a signoff run folder, for the README's table of bench times."""
import os
import sys
from pathlib import Path

# signoff writes NAME.log.cmd before it starts a command or a deck, and the run's
# files after it, so a run lasts from its first .cmd file to its last written file.
STARTS = ("command.log.cmd", "run.log.cmd")


class RuntimeReportError(ValueError):
    pass


def run_seconds(folder):
    """Seconds from the start of the run in folder to the last file written under it."""
    folder = Path(folder)
    starts = [os.path.getmtime(folder / name) for name in STARTS if (folder / name).is_file()]
    if not starts:
        raise RuntimeReportError(f"{folder}: no {' or '.join(STARTS)}")
    last = max(os.path.getmtime(Path(top) / name) for top, _, names in os.walk(folder) for name in names)
    return last - min(starts)


def bench_runs(spec):
    """{bench: [(seconds, run), ...]} for every run under spec/BENCH/..."""
    spec = Path(spec)
    if not spec.is_dir():
        raise RuntimeReportError(f"{spec} is not a folder: run signoff first")
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = []
        for top, folders, names in os.walk(bench):
            if any(name in STARTS for name in names):
                runs.append(Path(top))
                folders.clear()
        if not runs:
            raise RuntimeReportError(f"{bench}: no run found")
        benches[bench.name] = [(run_seconds(run), str(run.relative_to(bench))) for run in sorted(runs)]
    if not benches:
        raise RuntimeReportError(f"{spec} holds no bench")
    return benches


def duration(seconds):
    return f"{seconds / 60:.1f} min" if seconds >= 60 else f"{seconds:.0f} s"


def table(benches):
    """Markdown rows, the bench with the most wall time first, and the sum over all runs."""
    lines = ["| Bench | Runs | Sum of runs | Longest run |", "|---|---|---|---|"]
    order = sorted(benches, key=lambda name: (-sum(seconds for seconds, _ in benches[name]), name))
    for name in order:
        runs = benches[name]
        seconds, run = max(runs)
        total = sum(time for time, _ in runs)
        lines.append(f"| {name} | {len(runs)} | {duration(total)} | {duration(seconds)} ({run}) |")
    overall = sum(seconds for runs in benches.values() for seconds, _ in runs)
    lines.append(f"| all | {sum(len(runs) for runs in benches.values())} | {duration(overall)} | |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m furtapstim.runtimes build/signoff/NAME/spec")
    try:
        print(table(bench_runs(arguments[0])))
    except (RuntimeReportError, OSError) as error:
        raise SystemExit(f"error: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
