import math
import re
import sys

from furtapstim.weights import WEIGHTS, stopband_db

LINE = re.compile(r"^\s*tap_ua_(\d+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class TapReportError(ValueError):
    pass


def read_currents(text, taps=len(WEIGHTS)):
    """Tap currents in uA from ngspice's `print` of tap_ua_0 ... tap_ua_15."""
    currents = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        tap = int(match[1])
        if tap in currents:
            raise TapReportError(f"tap {tap} appears twice")
        try:
            currents[tap] = float(match[2])
        except ValueError:
            raise TapReportError(f"tap {tap}: {match[2]!r} is not a number") from None
    if sorted(currents) != list(range(taps)):
        missing = sorted(set(range(taps)) - set(currents))
        raise TapReportError(f"taps missing or out of range: {missing or sorted(currents)}")
    values = [currents[tap] for tap in range(taps)]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise TapReportError("a tap current is not positive")
    return values


def tap_errors_pct(currents, weights=WEIGHTS):
    """Each tap's error against its integer weight, with the mean unit current as the scale."""
    if len(currents) != len(weights):
        raise TapReportError("one current is needed for each weight")
    unit = sum(currents) / sum(weights)
    return [100 * (current / (unit * weight) - 1) for current, weight in zip(currents, weights)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m furtapstim.tapfir TAPS.txt", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as report:
            currents = read_currents(report.read())
    except (OSError, TapReportError) as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    errors = tap_errors_pct(currents)
    worst = max(range(len(errors)), key=lambda tap: abs(errors[tap]))
    print(f"itot_ua = {sum(currents):.4f}")
    print(f"tap_error_max_pct = {abs(errors[worst]):.4f}")
    print(f"tap_error_worst = {worst}")
    print(f"stopband_db = {stopband_db(currents):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
