import argparse
import math
from dataclasses import dataclass

import numpy as np

OSR = 128
HINF = 1.3
ORDER = 3
FULL_SCALE = 0.75  # modulator input at a full-scale code

# INTEGER FORMAT
# The first integrator input is b1*(u - v) with b1 = 1/2, so a feedback step of
# v = +-1 is 2**17 and a 16-bit code s adds 3*s (u = 6*s / 2**18 = 0.75*s / 2**15).
FEEDBACK = 2 ** 17
INPUT_GAIN = 3
FEEDFORWARD_INPUT = 384  # 64 * 6, the direct u path in units of 1/64
COEFFICIENT_BITS = 6
C1_SHIFT = 1
C2_SHIFT = 7  # also the extra fractional bits that x3 carries
STATE_BITS = (22, 23, 25)  # x1, x2, x3 at its fine scale, two's complement

# Coefficients in units of 1/64, checked against quantize(loop_products(*design())) by the tests
A1, A2, A3 = 67, 29, 453
G1 = 3

MODES = {"dc": 0, "ramp": 1, "sine": 2, "pattern": 3}
PHASE_BITS = 24
TABLE_BITS = 8  # quarter-wave entries 2**TABLE_BITS
TABLE_PEAK = 32767
TAP_COUNT = 16

# NTF SYNTHESIS


def ntf_zeros(osr=OSR):
    """Zero at DC and an optimized pair at sqrt(3/5) of the band edge."""
    w = math.sqrt(3 / 5) * math.pi / osr
    return np.array([1.0, np.exp(1j * w), np.exp(-1j * w)])


def _highpass_poles(cutoff):
    k = np.arange(ORDER)
    prototype = np.exp(1j * np.pi * (2 * k + ORDER + 1) / (2 * ORDER))
    analog = math.tan(cutoff / 2) / prototype
    return (1 + analog) / (1 - analog)


def ntf_peak(numerator, denominator, points=1 << 15):
    z = np.exp(1j * np.linspace(0, np.pi, points))
    return float(np.max(np.abs(np.polyval(numerator, z) / np.polyval(denominator, z))))


def design(osr=OSR, hinf=HINF):
    """Return (numerator, denominator) of the NTF, both monic in z."""
    if not 1.0 < hinf < 2.0:
        raise ValueError(f"out-of-band gain {hinf} outside (1, 2)")
    if osr < 8:
        raise ValueError(f"oversampling ratio {osr} too low")
    numerator = np.poly(ntf_zeros(osr)).real
    low, high = 1e-5, 3.0
    for _ in range(80):
        middle = (low + high) / 2
        denominator = np.poly(_highpass_poles(middle)).real
        if ntf_peak(numerator, denominator) > hinf:
            high = middle
        else:
            low = middle
    return numerator, np.poly(_highpass_poles(low)).real


# CIFF REALIZATION


def loop_products(numerator, denominator):
    """Return k1 = b1*a1, k2 = b1*c1*a2, k3 = b1*c1*c2*a3 and r = g1*c2.

    The loop has delaying integrators for x1 and x2 and a non-delaying x3, so
    the resonator (x2, x3) puts its poles exactly on the unit circle.
    """
    # numerator = (z - 1)(z**2 - (2 - r) z + 1) = z**3 + (r - 3) z**2 + (3 - r) z - 1
    r = numerator[1] + 3.0
    _, d2, d1, d0 = denominator
    k1 = d2 + 3.0 - r
    k2 = k1 - 1.0 - d0
    k3 = d1 - 3.0 + r - k1 * (r - 2.0) - k2
    return k1, k2, k3, r


def quantize(k1, k2, k3, r):
    """Coefficients in units of 1/64 for b1 = 1/2, c1 = 2**-C1_SHIFT, c2 = 2**-C2_SHIFT."""
    scale = 1 << COEFFICIENT_BITS
    b1 = 0.5
    c1 = 2.0 ** -C1_SHIFT
    c2 = 2.0 ** -C2_SHIFT
    return {
        "a1": round(k1 / b1 * scale),
        "a2": round(k2 / (b1 * c1) * scale),
        "a3": round(k3 / (b1 * c1 * c2) * scale),
        "g1": round(r / c2 * scale),
    }


def realized_ntf(a1=A1, a2=A2, a3=A3, g1=G1):
    """NTF (numerator, denominator) of the quantized loop."""
    scale = 1 << COEFFICIENT_BITS
    b1 = 0.5
    c1 = 2.0 ** -C1_SHIFT
    c2 = 2.0 ** -C2_SHIFT
    k1 = b1 * a1 / scale
    k2 = b1 * c1 * a2 / scale
    k3 = b1 * c1 * c2 * a3 / scale
    r = g1 / scale * c2
    numerator = np.array([1.0, r - 3.0, 3.0 - r, -1.0])
    denominator = np.array([
        1.0,
        r - 3.0 + k1,
        3.0 - r + k1 * (r - 2.0) + k2 + k3,
        -1.0 + k1 - k2,
    ])
    return numerator, denominator


def inband_rms(numerator, denominator, osr=OSR, points=4096):
    z = np.exp(1j * np.linspace(0, np.pi / osr, points))
    gain = np.abs(np.polyval(numerator, z) / np.polyval(denominator, z))
    return float(np.sqrt(np.mean(gain ** 2)))


# STIMULUS


@dataclass(frozen=True)
class Stimulus:
    mode: str = "dc"
    dc_level: int = 0
    ramp_step: int = 0
    sine_step: int = 0
    sine_amplitude: int = 0
    pattern: int = 0

    def __post_init__(self):
        if self.mode not in MODES:
            raise ValueError(f"unknown mode {self.mode!r}")
        _check_int("dc_level", self.dc_level, -(1 << 15), (1 << 15) - 1)
        _check_int("ramp_step", self.ramp_step, 0, (1 << 16) - 1)
        _check_int("sine_step", self.sine_step, 0, (1 << PHASE_BITS) - 1)
        _check_int("sine_amplitude", self.sine_amplitude, 0, (1 << 16) - 1)
        _check_int("pattern", self.pattern, 0, 15)


def _check_int(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise TypeError(f"{name} must be an integer, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} outside [{low}, {high}]")


def dc_code(u):
    """16-bit code for a modulator input u (full scale is +-0.75)."""
    code = round(u / FULL_SCALE * (1 << 15))
    return max(-(1 << 15), min((1 << 15) - 1, code))


def sine_amplitude_code(dbfs):
    return min((1 << 16) - 1, round((1 << 16) * 10 ** (dbfs / 20)))


def sine_table():
    """Quarter-wave magnitudes, sampled half a step off the axes so that the four quadrants mirror exactly."""
    size = 1 << TABLE_BITS
    return [round(TABLE_PEAK * math.sin((i + 0.5) * math.pi / (2 * size))) for i in range(size)]


# CYCLE MODEL


def _wrap(value, bits):
    half = 1 << (bits - 1)
    return ((value + half) & ((1 << bits) - 1)) - half


def simulate(stimulus, cycles, trace_states=False):
    """Tap[0] after each rising edge that follows reset, as a uint8 array.

    With trace_states the integrator states after each edge come back too,
    unwrapped, so that a test can see whether a register width was exceeded.
    """
    if not isinstance(stimulus, Stimulus):
        raise TypeError("stimulus must be a Stimulus")
    _check_int("cycles", cycles, 1, 1 << 26)

    table = sine_table()
    index_mask = (1 << TABLE_BITS) - 1
    phase_mask = (1 << PHASE_BITS) - 1
    mode = MODES[stimulus.mode]

    phase = 0
    magnitude = 0
    product_low = product_high = 0
    scaled = 0
    negative = [0, 0, 0]
    ramp = -(1 << 15)
    rising = 1
    sample = 0
    x1 = x2 = x3_fine = 0
    pattern_index = 3
    amplitude_low = stimulus.sine_amplitude & 0xFF
    amplitude_high = stimulus.sine_amplitude >> 8

    if trace_states:
        def wrap(value, _bits):
            return value
    else:
        wrap = _wrap

    bits = np.zeros(cycles, dtype=np.uint8)
    states = np.zeros((cycles, 3), dtype=np.int64) if trace_states else None

    for n in range(cycles):
        # modulator on the current registers
        u = sample
        x3 = x3_fine >> C2_SHIFT
        y = A1 * x1 + A2 * x2 + A3 * x3 + FEEDFORWARD_INPUT * u
        bit = 1 if y >= 0 else 0
        x1_next = wrap(x1 + INPUT_GAIN * u - (FEEDBACK if bit else -FEEDBACK), STATE_BITS[0])
        # the resonator product floors together with the rest of the sum
        resonator = (((x2 + (x1 >> C1_SHIFT)) << COEFFICIENT_BITS) - G1 * x3) >> COEFFICIENT_BITS
        x2_next = wrap(resonator, STATE_BITS[1])
        x3_next = wrap(x3_fine + resonator, STATE_BITS[2])

        # sources
        quadrant = phase >> (PHASE_BITS - 2)
        index = (phase >> (PHASE_BITS - 2 - TABLE_BITS)) & index_mask
        if quadrant & 1:
            index = index_mask - index
        magnitude_next = table[index]
        phase_next = (phase + stimulus.sine_step) & phase_mask
        product_low_next = magnitude * amplitude_low
        product_high_next = magnitude * amplitude_high
        scaled_next = (product_low + (product_high << 8)) >> 16
        negative_next = [quadrant >> 1] + negative[:2]

        if rising:
            ramp_next = ramp + stimulus.ramp_step
            rising_next = 1
            if ramp_next > (1 << 15) - 1:
                ramp_next, rising_next = (1 << 15) - 1, 0
        else:
            ramp_next = ramp - stimulus.ramp_step
            rising_next = 0
            if ramp_next < -(1 << 15):
                ramp_next, rising_next = -(1 << 15), 1

        if mode == 0:
            sample_next = stimulus.dc_level
        elif mode == 1:
            sample_next = ramp
        elif mode == 2:
            sample_next = -scaled if negative[2] else scaled
        else:
            sample_next = 0

        # tap register input
        if mode == 3:
            bits[n] = (stimulus.pattern >> pattern_index) & 1
        else:
            bits[n] = bit
        pattern_index = (pattern_index - 1) & 3

        x1, x2, x3_fine = x1_next, x2_next, x3_next
        if trace_states:
            states[n] = (x1, x2, x3_fine)
        phase, magnitude = phase_next, magnitude_next
        product_low, product_high, scaled, negative = product_low_next, product_high_next, scaled_next, negative_next
        ramp, rising, sample = ramp_next, rising_next, sample_next

    if trace_states:
        return bits, states
    return bits


TAP_RESET = 0x5555   # alternate bits: half the weight on each side, so mid-scale


def taps(bits):
    """tap[15:0] after each edge, as ints, from the tap[0] sequence."""
    value = TAP_RESET
    out = np.zeros(len(bits), dtype=np.int64)
    for n, bit in enumerate(bits):
        value = ((value << 1) | int(bit)) & ((1 << TAP_COUNT) - 1)
        out[n] = value
    return out


# FIGURES


def bipolar(bits):
    return 2.0 * np.asarray(bits, dtype=float) - 1.0


def inband_sqnr(values, signal_bin, osr=OSR):
    """In-band SQNR in dB of a record holding a coherent tone at signal_bin."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError("record must be one finite vector")
    count = len(values)
    if count < 4 * osr or signal_bin < 4 or signal_bin > count // (2 * osr) - 2:
        raise ValueError("record too short or tone outside the band")
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft(values * window)) ** 2
    band = count // (2 * osr)
    signal = spectrum[signal_bin - 1:signal_bin + 2].sum()
    noise = spectrum[3:band + 1].sum() - signal
    return 10 * math.log10(signal / noise)


def tone_sqnr(dbfs=-3.0, cycles=1 << 16, signal_bin=None):
    """SQNR of the integer reference for a sine at dbfs, coherent in the record."""
    if signal_bin is None:
        signal_bin = cycles // 1024
    step = signal_bin * (1 << PHASE_BITS) // cycles
    if step * cycles != signal_bin * (1 << PHASE_BITS):
        raise ValueError("tone is not coherent with the record")
    stimulus = Stimulus(mode="sine", sine_step=step, sine_amplitude=sine_amplitude_code(dbfs))
    settle = 1024
    bits = simulate(stimulus, cycles + settle)[settle:]
    return inband_sqnr(bipolar(bits), signal_bin)


def float_sqnr(numerator, denominator, dbfs=-3.0, cycles=1 << 16):
    """SQNR of the unquantized loop in floating point, for comparison."""
    k1, k2, k3, r = loop_products(numerator, denominator)
    signal_bin = cycles // 1024
    n = np.arange(cycles + 1024)
    u = FULL_SCALE * 10 ** (dbfs / 20) * np.sin(2 * np.pi * signal_bin * n / cycles)
    x1 = x2 = x3 = 0.0
    bits = np.zeros(len(u), dtype=np.uint8)
    for i, value in enumerate(u):
        y = k1 * x1 + k2 * x2 + k3 * x3 + value
        bit = y >= 0
        bits[i] = bit
        x1_next = x1 + value - (1.0 if bit else -1.0)
        x2_next = x2 + x1 - r * x3
        x3 = x3 + x2_next
        x1, x2 = x1_next, x2_next
    return inband_sqnr(bipolar(bits[1024:]), signal_bin)


def report():
    numerator, denominator = design()
    products = loop_products(numerator, denominator)
    coefficients = quantize(*products)
    real_num, real_den = realized_ntf(**coefficients)
    zero = math.acos(1 - (real_num[1] + 3) / 2)
    lines = [
        f"osr = {OSR}",
        f"hinf_target = {HINF}",
        f"ntf_poles = {np.array2string(np.roots(denominator), precision=5)}",
        f"ntf_zero_ideal_rad = {math.sqrt(3 / 5) * math.pi / OSR:.6f}",
        f"ntf_zero_realized_rad = {zero:.6f}",
        "k_ideal = " + ", ".join(f"{k:.6f}" for k in products),
        "coefficients_64ths = " + ", ".join(f"{name} {value}" for name, value in coefficients.items()),
        f"hinf_ideal = {ntf_peak(numerator, denominator):.4f}",
        f"hinf_realized = {ntf_peak(real_num, real_den):.4f}",
        f"inband_ntf_rms_ideal_db = {20 * math.log10(inband_rms(numerator, denominator)):.2f}",
        f"inband_ntf_rms_realized_db = {20 * math.log10(inband_rms(real_num, real_den)):.2f}",
        f"sqnr_m3dbfs_float_db = {float_sqnr(numerator, denominator):.1f}",
        f"sqnr_m3dbfs_integer_db = {tone_sqnr(-3.0):.1f}",
    ]
    return "\n".join(lines)


# SINE TABLE RTL


def rom_source():
    table = sine_table()
    width = TABLE_BITS
    lines = [
        "// Quarter-wave sine table, generated by `python3 -m furtapstim.ciff --rom`; do not edit.",
        "module fts_sine_rom (",
        f"  input  logic [{width - 1}:0] index,",
        "  output logic [14:0] magnitude",
        ");",
        "",
        "  always_comb begin",
        "    case (index)",
    ]
    for i, value in enumerate(table):
        lines.append(f"      {width}'d{i}: magnitude = 15'd{value};")
    lines += [
        "    endcase",
        "  end",
        "",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m furtapstim.ciff")
    parser.add_argument("--rom", metavar="PATH", help="write the sine table module to PATH")
    args = parser.parse_args(argv)
    if args.rom:
        with open(args.rom, "w") as handle:
            handle.write(rom_source())
        return 0
    print(report())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
