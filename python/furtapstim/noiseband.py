"""The band of an ngspice noise sweep, checked on a resistor whose noise is known.

ngspice integrates the output density between the points of its own sweep, so the
band of onoise_total runs from the first point to the last, not to the stop
frequency on the line: `dec 20 1k 390k` ends at its last grid point, 354.8 kHz.
The noise bench and the model's block run therefore use a linear sweep whose first
and last points are the band's ends. Between two points ngspice integrates a power
law, which is exact for a white or a 1/f density.
"""
import math
import re
import tempfile
from pathlib import Path

from furtapstim.bench import BenchError, echoed, run_in

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
# `noise v(out[,ref]) source kind points start stop [points_per_summary]`
SWEEP = re.compile(r"^\s*noise\s+v\([^)]*\)\s+\S+\s+((?:dec|oct|lin)\s+\S+\s+\S+\s+\S+)", re.I | re.M)
# A sweep's band must match the one asked for to this share of the white noise
# power: 0.1% of the rms, against the 4.4% of power that a band ending at 354.8 kHz
# instead of 390 kHz leaves out.
TOLERANCE = 1e-3


class BandError(ValueError):
    pass


def lin_sweep(low, high, step=1e3):
    """A linear sweep whose first and last points are low and high, spaced at most step."""
    if not 0 < low < high or step <= 0:
        raise BandError(f"no band from {low:g} to {high:g} Hz in steps of {step:g} Hz")
    points = math.ceil((high - low) / step - 1e-9) + 1
    return f"lin {points} {low:g} {high:g}"


def sweeps(deck):
    """The sweep ('kind points start stop') of every noise analysis in a deck."""
    found = SWEEP.findall(deck)
    if not found:
        raise BandError("the deck has no noise analysis")
    return [" ".join(sweep.split()) for sweep in found]


def white_uv(ohms, low, high, temp):
    """Thermal noise of a resistor from low to high, in uV rms."""
    return math.sqrt(4 * BOLTZMANN * (temp + KELVIN) * ohms * (high - low)) * 1e6


def resistor_uv(sweep, ohms=10e3, temp=27.0):
    """onoise_total in uV rms of one resistor driven by a current, over an ngspice sweep."""
    deck = f"""noise band check on one resistor
r1 a 0 {ohms:g}
i1 0 a dc 0 ac 1
.temp {temp:g}
.control
noise v(a) i1 {sweep}
echo "total_uv = $&onoise_total"
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        try:
            log = run_in(Path(folder), "band", deck, minutes=1)
        except OSError as error:
            raise BandError(f"ngspice did not run: {error}") from None
        except BenchError as error:
            raise BandError(f"ngspice gave no total for sweep {sweep!r}: {error}") from None
    try:
        return echoed(log, "total_", ["uv"])["uv"] * 1e6
    except BenchError as error:
        raise BandError(f"ngspice gave no total for sweep {sweep!r}: {error}") from None


def check(sweep, low, high, ohms=10e3, temp=27.0):
    """Raise unless the sweep integrates a resistor's white noise over exactly low to high."""
    got = resistor_uv(sweep, ohms, temp)
    want = white_uv(ohms, low, high, temp)
    if not abs(got / want - 1) <= TOLERANCE:
        covered = (got / want) ** 2 * (high - low)
        raise BandError(f"sweep {sweep!r} gives {got:.4f} uV on {ohms:g} ohm where {low:g} to {high:g} Hz "
                        f"holds {want:.4f} uV: it covers {covered:.4g} Hz of {high - low:.4g}")
    return got

