import math
import re
import sys

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class NoiseReportError(ValueError):
    pass


def read_totals(text):
    """Integrated output noise per generator, in V rms, from ngspice's `print all` of an integrated-noise plot."""
    totals = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseReportError(f"line {number} is not 'name = value': {line.strip()[:60]}")
        name, value = match[1].lower(), match[2]
        try:
            totals[name] = float(value)
        except ValueError:
            raise NoiseReportError(f"line {number}: {value!r} is not a number") from None
    if "onoise_total" not in totals:
        raise NoiseReportError("no onoise_total in the report")
    if not all(math.isfinite(value) and value >= 0 for value in totals.values()):
        raise NoiseReportError("a noise total is negative or not finite")
    return totals


def share(totals, instance):
    """Output noise in V rms of the generators inside one instance path, e.g. 'xdut.xbias'.

    A device's parts (thermal, flicker and the like) are printed beside its total, so only names
    that extend no other name are added, and nothing counts twice.
    """
    prefix = re.compile(rf"^onoise_total[._][a-z]\.{re.escape(instance.lower())}\.")
    inside = [name for name in totals if prefix.match(name)]
    wholes = [name for name in inside if not any(name.startswith((other + "_", other + ".")) for other in inside)]
    return math.sqrt(sum(totals[name] ** 2 for name in wholes))


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: python3 -m furtapstim.noisesum REPORT INSTANCE FIGURE")
    path, instance, figure = arguments
    try:
        with open(path) as report:
            totals = read_totals(report.read())
    except OSError as error:
        raise SystemExit(f"error: {error}") from None
    print(f"{figure} = {share(totals, instance) * 1e6:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
