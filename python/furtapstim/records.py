import numpy as np

from furtapstim.fit import RecordError

PERIOD = 10e-9          # 100 MHz
SAMPLE_PHASE = 5e-9     # 2.5 ns after a rising edge: taps settled, drivers not yet moved
# The taps are read 5 ns later, far from their edges. Near an edge ngspice may hold only
# a point on either side, and an interpolated tap then reads mid-rail.
TAP_PHASE = 10e-9
TAP_RESET = 0x5555      # tap register after reset, tap[0] in bit 0


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise RecordError(f"{path}: garbled table ({error})") from None
    if not names or table.shape[0] == 0 or table.shape[1] != len(names):
        raise RecordError(f"{path}: {len(names)} names for {table.shape[1] if table.size else 0} columns")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def cycle_samples(path, vdd, output=("v(outp)", "v(outn)"), tap="v(tap0)"):
    """Differential output at SAMPLE_PHASE and tap[0] bit at TAP_PHASE, once in each clock period."""
    columns = read_wrdata(path)
    for name in ("time", *output, tap):
        if name not in columns:
            raise RecordError(f"{path}: no column {name}")
    time = columns["time"]
    cycles = int((time[-1] - TAP_PHASE) / PERIOD + 1e-6) + 1
    if cycles < 2:
        raise RecordError(f"{path}: record of {time[-1]:g} s holds no whole cycle")
    instants = SAMPLE_PHASE + PERIOD * np.arange(cycles)
    positive, negative = (np.interp(instants, time, columns[name]) for name in output)
    level = np.interp(instants + TAP_PHASE - SAMPLE_PHASE, time, columns[tap])
    if np.any(np.abs(level - vdd / 2) < 0.25 * vdd):
        raise RecordError(f"{path}: tap[0] is mid-rail at a sampling instant")
    return positive - negative, (level > vdd / 2).astype(int)


def with_reset_history(bits, taps=16, reset=TAP_RESET):
    """The tap[0] stream from a cycle that still holds the reset value, preceded by the bits that left it there.

    The FIR levels of the result then start at the reset state (mid-scale) and follow the
    register exactly, so a fit may start where the output starts.
    """
    stream = np.asarray(bits)
    if stream.ndim != 1 or len(stream) == 0:
        raise RecordError("bits: expected a non-empty stream")
    if stream[0] != reset & 1:
        raise RecordError(f"bits: the first cycle holds tap[0] = {stream[0]}, not the reset value {reset & 1}")
    history = [(reset >> bit) & 1 for bit in range(taps - 1, 0, -1)]
    return np.concatenate([history, stream]).astype(int)
