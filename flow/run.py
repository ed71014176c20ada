"""Run the stock OpenROAD flow on fts_stim, time the routed design, print its figures."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from furtapstim import flowreport  # noqa: E402

THREADS = 2


def run(command, log, env, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        print(f"error: {command[0]} exited with {result.returncode}, see {log}", file=sys.stderr)
        sys.exit(1)


def main():
    # The kit's libraries come from PDK_ROOT only, so that a run never times
    # against whatever kit a machine happens to hold in a default place.
    if not os.environ.get("PDK_ROOT"):
        print("error: PDK_ROOT is not set; point it at the folder that holds sky130A", file=sys.stderr)
        sys.exit(2)

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = base / "flow"
    shutil.rmtree(work, ignore_errors=True)
    (work / "sta").mkdir(parents=True)

    env = dict(os.environ)
    env["FLOW_HOME"] = str(flow_home)

    # Idle OpenMP threads would otherwise spin through the single-threaded
    # steps, timing repair above all, and count as CPU time.
    env["OMP_WAIT_POLICY"] = "PASSIVE"

    # FLOW
    # MAKEFLAGS from an outer make would hand its job slots to the flow.
    env.pop("MAKEFLAGS", None)
    env.pop("MFLAGS", None)
    run(["make", "-j1", "-f", str(flow_home / "Makefile"),
         f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={THREADS}", "finish"],
        work / "flow.log", env, flow_home)

    # SIGN-OFF TIMING
    results = work / "results" / "sky130hd" / "fts_stim" / "base"
    env.update(FTS_RESULTS=str(results), FTS_STA_DIR=str(work / "sta"),
               FTS_SDC=str(ROOT / "flow" / "constraint.sdc"))
    run(["openroad", "-threads", str(THREADS), "-no_init", "-no_splash", "-exit",
         str(ROOT / "flow" / "sta.tcl")],
        work / "sta" / "sta.log", env, work / "sta")

    try:
        figures, paths = flowreport.figures(work)
    except flowreport.ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    flowreport.print_figures(figures, paths)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
