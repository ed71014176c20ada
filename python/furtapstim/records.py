import numpy as np

from furtapstim.fit import RecordError

PERIOD = 10e-9          # 100 MHz
SAMPLE_PHASE = 5e-9     # 2.5 ns after a rising edge: taps settled, drivers not yet moved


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
    """Differential output and tap[0] bit once a cycle, at SAMPLE_PHASE into each clock period."""
    columns = read_wrdata(path)
    for name in ("time", *output, tap):
        if name not in columns:
            raise RecordError(f"{path}: no column {name}")
    time = columns["time"]
    cycles = int((time[-1] - SAMPLE_PHASE) // PERIOD) + 1
    if cycles < 2:
        raise RecordError(f"{path}: record of {time[-1]:g} s holds no whole cycle")
    instants = SAMPLE_PHASE + PERIOD * np.arange(cycles)
    positive, negative = (np.interp(instants, time, columns[name]) for name in output)
    level = np.interp(instants, time, columns[tap])
    if np.any(np.abs(level - vdd / 2) < 0.25 * vdd):
        raise RecordError(f"{path}: tap[0] is mid-rail at a sampling instant")
    return positive - negative, (level > vdd / 2).astype(int)
