import numpy as np

CLOCK_HZ = 100e6
STOPBAND_EDGE = 0.2  # 20 MHz at a 100 MHz clock
TOTAL_CURRENT_UA = 272.0  # at the middle trim code

# symmetric, newest bit first, 276 units of about 1 uA
WEIGHTS = (1, 3, 7, 13, 20, 27, 32, 35, 35, 32, 27, 20, 13, 7, 3, 1)

GRID_POINTS = 8193


def _checked(weights):
    values = np.asarray(weights, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("weights must be a non-empty sequence")
    if not np.all(np.isfinite(values)):
        raise ValueError("weights must be finite")
    if np.any(values < 0):
        raise ValueError("weights must not be negative")
    if values.sum() <= 0:
        raise ValueError("weights must not all be zero")
    return values


def response(weights, f_over_fs):
    """Magnitude response relative to DC at frequencies given as fractions of the clock."""
    values = _checked(weights)
    frequency = np.asarray(f_over_fs, dtype=float)
    if not np.all(np.isfinite(frequency)):
        raise ValueError("frequencies must be finite")
    taps = np.arange(values.size)
    phase = np.exp(-2j * np.pi * np.multiply.outer(frequency, taps))
    return np.abs(phase @ values) / values.sum()


def stopband_db(weights, f_edge_over_fs=STOPBAND_EDGE):
    """Least attenuation from the edge to half the clock, in dB below DC."""
    if not 0 < f_edge_over_fs < 0.5:
        raise ValueError("stopband edge must lie between 0 and half the clock")
    grid = np.linspace(f_edge_over_fs, 0.5, GRID_POINTS)
    peak = response(weights, grid).max()
    if peak == 0:
        return float("inf")
    return float(-20 * np.log10(peak))


def main():
    print("weights:", " ".join(str(w) for w in WEIGHTS))
    print(f"sum: {sum(WEIGHTS)} units, {TOTAL_CURRENT_UA / sum(WEIGHTS):.4f} uA each at {TOTAL_CURRENT_UA:.0f} uA")
    print()
    print("  f (MHz)   |H| (dB)")
    for f_mhz in (0, 0.39, 1, 5, 10, 15, 20, 25, 30, 35, 40, 45, 50):
        magnitude = response(WEIGHTS, f_mhz * 1e6 / CLOCK_HZ)
        level = f"{20 * np.log10(magnitude):8.2f}" if magnitude > 1e-6 else "    null"
        print(f"  {f_mhz:7.2f}   {level}")
    print()
    edge_mhz = STOPBAND_EDGE * CLOCK_HZ / 1e6
    print(f"stopband above {edge_mhz:.0f} MHz: {stopband_db(WEIGHTS):.2f} dB")


if __name__ == "__main__":
    main()
