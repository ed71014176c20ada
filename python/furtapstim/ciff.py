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

# Coefficients in units of 1/64, checked against quantize(loop_products(*design())) by the tests
A1, A2, A3 = 67, 29, 453
G1 = 3

# CARRY-SAVE FORM
# The registers hold x1, 2*x2 and 2*x3 at its fine scale, each as a sum and a
# carry vector, so every coefficient inside the loop is an integer but the
# resonator's 3/2**13. They run two decisions behind the loop, so the bit of two
# cycles ago enters every state at once (LAGGED_FEEDBACK). The quantizer adds
# 64*y in units of 2**QUANTIZER_SHIFT, each vector floored, modulo 2**QUANTIZER_WIDTH.
STATE_WIDTH = 29
STATE_BITS = (STATE_WIDTH,) * 3
QUANTIZER_SHIFT = 9
QUANTIZER_WIDTH = 19
RESONATOR_SHIFTS = (11, 13)  # 3*x3 / 2**13 = x3 / 2**11 - x3 / 2**13
LAGGED_FEEDBACK = (FEEDBACK, 2 * FEEDBACK - 48, 3 * FEEDBACK - 48)

# Quantizer terms as (right shift, sign) of each vector of a pair
X1_TERMS = ((3, 1), (8, 1), (9, 1))              # 67
X2_TERMS = ((5, 1), (8, -1), (10, 1))            # 29 / 2
X3_TERMS = ((8, 1), (11, -1), (15, 1), (17, 1))  # 453 / 256
INPUT_TERMS = ((0, 1), (2, -1))                  # 384
QUANTIZER_DIRECT = A1 * FEEDBACK >> QUANTIZER_SHIFT  # the previous bit, 17152
QUANTIZER_LAGGED = (256 * A1 + 128 * A2 + A3) * FEEDBACK >> (8 + QUANTIZER_SHIFT)  # the lagged bit, 21317
RESONATOR_WRAP = 3 << (STATE_WIDTH - 13)
QUANTIZER_WRAP = (1 << 18) - (1 << 14) - (1 << 12)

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


def _signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def pair_wrap(total, carry):
    """+1 or -1 when the signed vectors of a pair add to 2**STATE_WIDTH above or below its value, else 0.

    This holds while the value stays within the middle half of the pair's range.
    """
    top_total = (total >> (STATE_WIDTH - 2)) & 3
    top_carry = (carry >> (STATE_WIDTH - 2)) & 3
    if top_total == top_carry == 1:
        return 1
    if top_total == top_carry == 2:
        return -1
    return 0


def resonator_term(total, carry):
    """3*x3 / 2**13 as the loop forms it from the vectors of the x3 pair, wrap corrected."""
    wrap = pair_wrap(total, carry) << (STATE_WIDTH - 1)
    total = _signed(total, STATE_WIDTH) - wrap
    carry = _signed(carry, STATE_WIDTH) - wrap
    coarse, fine = RESONATOR_SHIFTS
    return (total >> coarse) + (carry >> coarse) - (total >> fine) - (carry >> fine)


def decision(partial, last_bit):
    """Bit decided from the registered quantizer sum and the previous bit."""
    total = partial + (-QUANTIZER_DIRECT if last_bit else QUANTIZER_DIRECT)
    return 0 if (total >> (QUANTIZER_WIDTH - 1)) & 1 else 1


def compress(a, b, c, mask):
    """Sum and carry vectors of one 3:2 compressor of the RTL, carry shifted up and masked."""
    return a ^ b ^ c, ((a & b | c & (a | b)) << 1) & mask


def loop_step(registers, sample):
    """The modulator's registers after one clock edge.

    registers holds the sum and carry vectors of x1, 2*x2 and 2*x3 (unsigned,
    STATE_WIDTH bits), the registered quantizer sum (unsigned, QUANTIZER_WIDTH
    bits) and the last decided bit, which is also the modulator's output. The
    state vectors follow the compressor trees of the RTL exactly, because the
    resonator term and the quantizer floor each vector on its own.
    """
    x1_sum, x1_carry, x2_sum, x2_carry, x3_sum, x3_carry, partial, last_bit = registers
    mask = (1 << STATE_WIDTH) - 1
    half = 1 << (STATE_WIDTH - 1)
    wrap = pair_wrap(x3_sum, x3_carry)
    first, second, third = LAGGED_FEEDBACK
    if last_bit:
        first, second, third = -first, -second, -third
    u = sample & mask
    signed_sum = (x3_sum ^ half) - half
    signed_carry = (x3_carry ^ half) - half
    coarse, fine = RESONATOR_SHIFTS
    coarse_sum = ~(signed_sum >> coarse) & mask
    coarse_carry = ~(signed_carry >> coarse) & mask
    fine_sum = (signed_sum >> fine) & mask
    fine_carry = (signed_carry >> fine) & mask

    # first integrator
    a0, a1 = compress(x1_sum, x1_carry, (u << 1) & mask, mask)
    b0, b1 = compress(a0, a1, u, mask)
    x1_next = compress(b0, b1, first & mask, mask)

    # second and third integrators, from shared vectors
    a0, a1 = compress(x2_sum, x2_carry, x1_sum, mask)
    a2, a3 = compress(x1_carry, coarse_sum, coarse_carry, mask)
    b0, b1 = compress(a0, a1, a2, mask)
    b2, b3 = compress(a3, fine_sum, fine_carry, mask)
    c0, c1 = compress(b0, b1, b2, mask)
    d0, d1 = compress(c0, c1, b3, mask)
    x2_next = compress(d0, d1, (2 + second + wrap * RESONATOR_WRAP) & mask, mask)
    e0, e1 = compress(x3_sum, x3_carry, fine_sum, mask)
    f0, f1 = compress(a3, fine_carry, e0, mask)
    c0, c1 = compress(b0, b1, f0, mask)
    c2, c3 = compress(f1, e1, (2 + third + wrap * RESONATOR_WRAP) & mask, mask)
    d0, d1 = compress(c0, c1, c2, mask)
    x3_next = compress(d0, d1, c3, mask)

    # quantizer sum for the next cycle; only its value matters
    total = -QUANTIZER_LAGGED if last_bit else QUANTIZER_LAGGED
    total += wrap * QUANTIZER_WRAP
    for vector, terms in ((x1_sum, X1_TERMS), (x1_carry, X1_TERMS), (x2_sum, X2_TERMS), (x2_carry, X2_TERMS),
                          (x3_sum, X3_TERMS), (x3_carry, X3_TERMS)):
        vector = (vector ^ half) - half
        for shift, sign in terms:
            total += sign * (vector >> shift)
    for shift, sign in INPUT_TERMS:
        total += sign * (sample >> shift)
    partial_next = total & ((1 << QUANTIZER_WIDTH) - 1)

    return (*x1_next, *x2_next, *x3_next, partial_next, decision(partial, last_bit))


def _shadow_step(values, registers, sample, last_bit):
    """Exact integer update of the three state values, unwrapped."""
    x1, x2, x3 = values
    sign = 1 if last_bit else -1
    first, second, third = LAGGED_FEEDBACK
    resonator = resonator_term(registers[4], registers[5])
    return (x1 + INPUT_GAIN * sample - sign * first,
            x2 + x1 - resonator - sign * second,
            x3 + x2 + x1 - resonator - sign * third)


def simulate(stimulus, cycles, trace_states=False):
    """Tap[0] after each rising edge that follows reset, as a uint8 array.

    With trace_states the three state values held in the registers after
    each edge come back too, in exact integers that never wrap, so that a
    test can see whether a register width was exceeded.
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
    registers = (0, 0, 0, 0, 0, 0, 0, 0)
    values = (0, 0, 0)
    pattern_index = 3
    amplitude_low = stimulus.sine_amplitude & 0xFF
    amplitude_high = stimulus.sine_amplitude >> 8

    bits = np.zeros(cycles, dtype=np.uint8)
    states = np.zeros((cycles, 3), dtype=np.int64) if trace_states else None

    for n in range(cycles):
        # modulator on the current registers
        bit = registers[7]
        registers_next = loop_step(registers, sample)
        if trace_states:
            values = _shadow_step(values, registers, sample, bit)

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

        registers = registers_next
        if trace_states:
            states[n] = values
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
