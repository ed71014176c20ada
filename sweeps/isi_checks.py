import os
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

from furtapstim.sweeps import SweepError, summarise

BENCHES = ["isi_null", "isi_reltol", "isi_half"]
ROWS = ["isi_null", "isi_reltol", "isi_half_scale"]
OUT = Path("build/isi_checks")


def read_figures(table):
    """Each row's figure at its one corner, or nothing when the run left no readable table."""
    try:
        return {row: f"{least:g}" for (row, _), (least, *_) in summarise(table).items()}
    except SweepError:
        return {}


def main(config, record, jobs="3"):
    # The commit is read before the run, since the tree may move on while it runs.
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    started, before = time.time(), os.times()
    done = subprocess.run(["signoff", "sim", config, *BENCHES, "--corner", "tt", "--out", str(OUT), "-j", jobs])
    after = os.times()
    wall = (time.time() - started) / 60
    cpu = (after.children_user - before.children_user + after.children_system - before.children_system) / 60

    values = read_figures(OUT / "spec" / "values.csv")
    verdict = "met" if done.returncode == 0 and all(row in values for row in ROWS) else "failed"
    cells = [datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M"), commit or "unknown",
             *(values.get(row, "none") for row in ROWS), verdict, f"{wall:.1f}", f"{cpu:.1f}"]
    with open(record, "a") as handle:
        handle.write("| " + " | ".join(cells) + " |\n")
    figures = ", ".join(f"{row} = {values.get(row, 'none')}" for row in ROWS)
    print(f"isi checks {verdict}: {figures}; {wall:.1f} minutes, {cpu:.1f} CPU-minutes; recorded in {record}")
    return 0 if verdict == "met" else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
