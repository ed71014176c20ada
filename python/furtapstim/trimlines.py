"""Trim lines of fts_bias, which the stimulus logic decodes from the 6-bit trim pins, and their bench sources."""
import sys
from pathlib import Path

LINES = 63
SOURCE_OHMS = "1k"
HEADER = "* Written by python -m furtapstim.trimlines from python/furtapstim/trimlines.py; do not edit.\n"
FRAGMENTS = ("trim_code.sp", "trim_sweep.sp")


def thermometer(code):
    """Levels of the trim lines for a code, line 0 first."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= LINES:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to {LINES}")
    return [int(code > k) for k in range(LINES)]


def pins(prefix="trim_on"):
    """Pin names as fts_dac lists them, highest line first."""
    return [f"{prefix}{k}" for k in range(LINES - 1, -1, -1)]


def pin_lines(prefix="trim_on", per_line=21):
    """The pin names as SPICE continuation lines."""
    names = pins(prefix)
    return "\n".join("+ " + " ".join(names[start:start + per_line]) for start in range(0, LINES, per_line))


def sources(title, source):
    """Each line through SOURCE_OHMS from the element that source(k) writes."""
    lines = [f"* {title}"]
    for k in range(LINES - 1, -1, -1):
        lines.append(source(k))
        lines.append(f"rtrim_on{k} trim_src{k} trim_on{k} {SOURCE_OHMS}")
    return "\n".join(lines) + "\n"


def code_sources():
    """Lines from the deck's parameter tcode."""
    return sources("TRIM LINES FROM THE PARAMETER TCODE", lambda k: f"vtrim_on{k} trim_src{k} 0 {{tcode > {k} ? vdd : 0}}")


def sweep_sources():
    """Lines from the voltage of node code, for a DC sweep over the codes."""
    return sources("TRIM LINES FROM V(CODE), FOR A DC SWEEP",
                   lambda k: f"btrim_on{k} trim_src{k} 0 v = v(code) > {k + 0.5} ? {{vdd}} : 0")


def fragments():
    return {"trim_code.sp": code_sources(), "trim_sweep.sp": sweep_sources()}


def main(folder):
    for name, text in fragments().items():
        (Path(folder) / name).write_text(HEADER + text)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / "benches")
