import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from furtapstim import ciff, trimlines

ROOT = Path(__file__).resolve().parents[1]
RTL = ["fts_stim.sv", "fts_stim_source.sv", "fts_sine_rom.sv", "fts_ciff.sv", "fts_settle.sv"]
CASES = json.loads((ROOT / "tests" / "cases" / "stim_runs.json").read_text())
SHORT_SETTLE = 64

# Every run prints one line a cycle after the rising edge: tap (hex), settle,
# then the count of integrator overflows and of unknown outputs so far.
# Unknowns are caught by a reduction XOR because $isunknown of a concatenation
# of port nets reads 1 for known values in Icarus 13.
TESTBENCH = r"""
`timescale 1ns / 1ps
module tb;
  parameter int SETTLE_CYCLES = 2 ** 14;

  logic clk = 1'b0;
  logic rst_n;
  logic [1:0] mode;
  logic signed [15:0] dc_level;
  logic [15:0] ramp_step, sine_amplitude;
  logic [23:0] sine_step;
  logic [3:0] pattern;
  logic [5:0] trim;
  logic [15:0] tap;
  logic settle;
  logic [62:0] trim_on;

  int cycles, value, handle, overflows, unknowns;
  int change_at[2], change_to[2];

  fts_stim #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (.*);

  always #5 clk = ~clk;

  // OVERFLOW AND UNKNOWN MONITORS
  // A state overflows when its pair's value leaves the middle half of the
  // pair's range, where the modulator's wrap correction holds.
  logic [28:0] x1_value, x2_value, x3_value;

  assign x1_value = dut.modulator.x1_next_sum + dut.modulator.x1_next_carry;
  assign x2_value = dut.modulator.x2_next_sum + dut.modulator.x2_next_carry;
  assign x3_value = dut.modulator.x3_next_sum + dut.modulator.x3_next_carry;

  always @(posedge clk) if (rst_n) begin
    if (x1_value[28] != x1_value[27]) overflows++;
    if (x2_value[28] != x2_value[27]) overflows++;
    if (x3_value[28] != x3_value[27]) overflows++;
  end

  initial begin
    mode = 0; dc_level = 0; ramp_step = 0; sine_step = 0; sine_amplitude = 0; pattern = 0; trim = 31;
    cycles = 100; change_at = '{-1, -1}; change_to = '{0, 0};
    if ($value$plusargs("mode=%d", value)) mode = value;
    if ($value$plusargs("dc_level=%d", value)) dc_level = value;
    if ($value$plusargs("ramp_step=%d", value)) ramp_step = value;
    if ($value$plusargs("sine_step=%d", value)) sine_step = value;
    if ($value$plusargs("sine_amplitude=%d", value)) sine_amplitude = value;
    if ($value$plusargs("pattern=%d", value)) pattern = value;
    if ($value$plusargs("trim=%d", value)) trim = value;
    if ($value$plusargs("cycles=%d", value)) cycles = value;
    if ($value$plusargs("change_at_a=%d", value)) change_at[0] = value;
    if ($value$plusargs("change_to_a=%d", value)) change_to[0] = value;
    if ($value$plusargs("change_at_b=%d", value)) change_at[1] = value;
    if ($value$plusargs("change_to_b=%d", value)) change_to[1] = value;
    handle = $fopen("run.txt", "w");

    // RESET
    rst_n = 1'b0;
    #1;
    if ((^{tap, settle, trim_on}) === 1'bx) unknowns++;
    repeat (3) @(posedge clk);
    if ((^{tap, settle, trim_on}) === 1'bx) unknowns++;
    @(negedge clk) rst_n = 1'b1;

    // RUN
    for (int n = 0; n < cycles; n++) begin
      @(posedge clk);
      #1;
      if ((^{tap, settle, trim_on}) === 1'bx) unknowns++;
      $fwrite(handle, "%h %0d %0d %0d %h\n", tap, settle, overflows, unknowns, trim_on);
      @(negedge clk);
      for (int k = 0; k < 2; k++)
        if (change_at[k] == n) trim = change_to[k];
    end
    $fclose(handle);
    $finish;
  end
endmodule
"""


COSIM_TESTBENCH = r"""
`timescale 1ns / 1ps
module tb_cosim;
  parameter int MODE = 0, DC_LEVEL = 0, RAMP_STEP = 0, SINE_STEP = 0, SINE_AMPLITUDE = 0, PATTERN = 0;
  logic clk = 1'b0;
  logic rst_n;
  logic [15:0] tap;
  logic settle;
  int handle;

  fts_stim_cosim #(.MODE(MODE), .DC_LEVEL(DC_LEVEL), .RAMP_STEP(RAMP_STEP), .SINE_STEP(SINE_STEP),
                   .SINE_AMPLITUDE(SINE_AMPLITUDE), .PATTERN(PATTERN), .SETTLE_CYCLES(64))
    dut (.clk(clk), .rst_n(rst_n), .trim(6'd31), .tap(tap), .settle(settle));

  always #5 clk = ~clk;

  initial begin
    handle = $fopen("run.txt", "w");
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    for (int n = 0; n < 1100; n++) begin
      @(posedge clk);
      #1 $fwrite(handle, "%h %0d 0 0\n", tap, settle);
    end
    $fclose(handle);
    $finish;
  end
endmodule
"""


# The modulator's registers are forced to chosen values, wrapped pairs among
# them, and its next values are read back before any clock edge.
STEP_TESTBENCH = r"""
`timescale 1ns / 1ps
module tb_step;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic signed [15:0] sample;
  logic bit_out;
  logic [28:0] x1_sum, x1_carry, x2_sum, x2_carry, x3_sum, x3_carry;
  logic [18:0] partial;
  logic last_bit;
  int cases, results, items;

  fts_ciff dut (.*);

  initial begin
    force dut.x1_sum = x1_sum;
    force dut.x1_carry = x1_carry;
    force dut.x2_sum = x2_sum;
    force dut.x2_carry = x2_carry;
    force dut.x3_sum = x3_sum;
    force dut.x3_carry = x3_carry;
    force dut.partial_a = partial;
    force dut.partial_b = '0;
    force dut.partial_c = '0;
    force dut.partial_d = '0;
    force dut.last_bit = last_bit;
    cases = $fopen("cases.txt", "r");
    results = $fopen("run.txt", "w");
    forever begin
      items = $fscanf(cases, "%h %h %h %h %h %h %h %h %h\n", x1_sum, x1_carry, x2_sum, x2_carry, x3_sum, x3_carry,
                      partial, last_bit, sample);
      if (items != 9) break;
      #1;
      $fwrite(results, "%h %h %h %h %h %h %h %h %h %h %h\n", dut.x1_next_sum, dut.x1_next_carry, dut.x2_next_sum,
              dut.x2_next_carry, dut.x3_next_sum, dut.x3_next_carry, dut.partial_next_a, dut.partial_next_b,
              dut.partial_next_c, dut.partial_next_d, dut.decided);
    end
    $finish;
  end
endmodule
"""


def cosim_images():
    """Parameters of each d_cosim image, as the build gives them."""
    text = (ROOT / "mk" / "stim.mk").read_text()
    images = {}
    for name, flags in re.findall(r"^COSIM_(\w+)\s*=\s*(-P.*)$", text, re.MULTILINE):
        images[name] = dict(re.findall(r"-Pfts_stim_cosim\.(\w+)=(-?\d+)", flags))
    return images


def _require_iverilog():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed; the RTL tests cannot run")


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    _require_iverilog()
    folder = tmp_path_factory.mktemp("stim_rtl")
    (folder / "tb.sv").write_text(TESTBENCH)
    images = {}
    for settle in (SHORT_SETTLE, 2 ** 14):
        image = folder / f"tb_{settle}.vvp"
        command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), f"-Ptb.SETTLE_CYCLES={settle}",
                   str(folder / "tb.sv")] + [str(ROOT / "rtl" / name) for name in RTL]
        result = subprocess.run(command, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        assert "warning" not in result.stderr.lower(), result.stderr
        images[settle] = image
    return folder, images


def rows_of(build, settle=SHORT_SETTLE, **arguments):
    folder, images = build
    if "mode" in arguments and isinstance(arguments["mode"], str):
        arguments["mode"] = ciff.MODES[arguments["mode"]]
    command = ["vvp", "-n", str(images[settle])] + [f"+{key}={value}" for key, value in arguments.items()]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in (folder / "run.txt").read_text().splitlines()]
    assert len(rows) == arguments.get("cycles", 100)
    return rows


def run(build, settle=SHORT_SETTLE, **arguments):
    rows = rows_of(build, settle, **arguments)
    tap = np.array([int(row[0], 16) for row in rows])
    settle_out = np.array([int(row[1]) for row in rows])
    return tap, settle_out, int(rows[-1][2]), int(rows[-1][3])


def stimulus_of(case):
    return ciff.Stimulus(**{key: value for key, value in case.items() if key not in ("name", "cycles")})


# BIT-EXACT RUNS


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_bitstream_matches_reference(build, case):
    arguments = {key: value for key, value in case.items() if key != "name"}
    tap, _, overflows, unknowns = run(build, **arguments)
    expected = ciff.taps(ciff.simulate(stimulus_of(case), case["cycles"]))
    mismatches = np.flatnonzero(tap != expected)
    assert mismatches.size == 0, f"first mismatch at cycle {mismatches[0]} of {case['cycles']}"
    assert overflows == 0
    assert unknowns == 0


def test_pattern_feeds_tap_register(build):
    tap, _, _, _ = run(build, mode="pattern", pattern=0b0101, cycles=40)
    newest = tap & 1
    assert list(newest[:8]) == [0, 1, 0, 1, 0, 1, 0, 1]
    tap, _, _, _ = run(build, mode="pattern", pattern=0b0111, cycles=40)
    assert list(tap[:8] & 1) == [0, 1, 1, 1, 0, 1, 1, 1]
    assert tap[-1] == 0x7777


@pytest.mark.parametrize("level", [32767, -32768])
def test_full_scale_dc_stays_bounded(build, level):
    cycles = 1 << 15
    tap, _, overflows, unknowns = run(build, mode="dc", dc_level=level, cycles=cycles)
    assert overflows == 0
    assert unknowns == 0
    expected = ciff.taps(ciff.simulate(ciff.Stimulus(dc_level=level), cycles))
    assert np.array_equal(tap, expected)
    ones = np.mean(tap[1024:] & 1)
    assert abs(ones - (1 + ciff.FULL_SCALE * level / 32768) / 2) < 1e-3


def step_cases():
    """Register values for one modulator step: every pair wrapped both ways, and random vectors."""
    width = ciff.STATE_WIDTH
    mask = (1 << width) - 1
    rng = np.random.default_rng(20)

    def wrapped(value):
        total = (1 << (width - 1)) - 1 if value < 0 else 1 << (width - 1)
        return total, (value - total) & mask

    cases = []
    for values in [(-3, 5, -7), (-98765, 123457, -5000003), (201326, -333333, 4000001), (7, -9, 11)]:
        for last_bit in (0, 1):
            pairs = [wrapped(value) for value in values]
            partial = int(rng.integers(0, 1 << ciff.QUANTIZER_WIDTH))
            cases.append((*pairs[0], *pairs[1], *pairs[2], partial, last_bit, int(rng.integers(-32768, 32768))))
    for _ in range(200):
        vectors = [int(value) for value in rng.integers(0, 1 << width, 6)]
        cases.append((*vectors, int(rng.integers(0, 1 << ciff.QUANTIZER_WIDTH)), int(rng.integers(0, 2)),
                      int(rng.choice([-32768, 32767, int(rng.integers(-32768, 32768))]))))
    return cases


def test_step_with_wrapped_pairs_matches_reference(tmp_path):
    _require_iverilog()
    cases = step_cases()
    wraps = [ciff.pair_wrap(case[4], case[5]) for case in cases]
    assert wraps.count(1) >= 4 and wraps.count(-1) >= 4
    (tmp_path / "tb.sv").write_text(STEP_TESTBENCH)
    (tmp_path / "cases.txt").write_text("".join(
        " ".join(f"{value & 0xFFFF:x}" if k == 8 else f"{value:x}" for k, value in enumerate(case)) + "\n"
        for case in cases))
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_step", "-o", str(tmp_path / "tb.vvp"),
               str(tmp_path / "tb.sv"), str(ROOT / "rtl" / "fts_ciff.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr
    result = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    rows = [[int(field, 16) for field in line.split()] for line in (tmp_path / "run.txt").read_text().splitlines()]
    assert len(rows) == len(cases)

    for case, row in zip(cases, rows):
        registers = case[:8]
        expected = ciff.loop_step(registers, case[8])
        assert tuple(row[:6]) == expected[:6], case
        assert sum(row[6:10]) % (1 << ciff.QUANTIZER_WIDTH) == expected[6], case
        assert row[10] == expected[7], case


@pytest.mark.parametrize("image", ["dcp", "dcn", "mid", "tone", "ramp", "p0101", "p0011", "p0111"])
def test_cosim_images_match_reference(tmp_path, image):
    _require_iverilog()
    parameters = cosim_images()[image]
    (tmp_path / "tb.sv").write_text(COSIM_TESTBENCH)
    command = ["iverilog", "-g2012", "-s", "tb_cosim", "-o", str(tmp_path / "tb.vvp"), str(tmp_path / "tb.sv")]
    command += [f"-Ptb_cosim.{key}={value}" for key, value in parameters.items()]
    command += [str(ROOT / "rtl" / "fts_stim_cosim.sv")] + [str(ROOT / "rtl" / name) for name in RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    result = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    tap = np.array([int(line.split()[0], 16) for line in (tmp_path / "run.txt").read_text().splitlines()])
    assert len(tap) == 1100

    names = {"MODE": "mode", "DC_LEVEL": "dc_level", "RAMP_STEP": "ramp_step", "SINE_STEP": "sine_step",
             "SINE_AMPLITUDE": "sine_amplitude", "PATTERN": "pattern"}
    settings = {names[key]: int(value) for key, value in parameters.items()}
    settings["mode"] = {code: mode for mode, code in ciff.MODES.items()}[settings["mode"]]
    expected = ciff.taps(ciff.simulate(ciff.Stimulus(**settings), len(tap)))
    assert np.array_equal(tap, expected)

    if image == "tone":
        assert settings["sine_step"] * 1024 == 1 << ciff.PHASE_BITS
        assert settings["sine_amplitude"] == ciff.sine_amplitude_code(-3.0)
    if image in ("dcp", "dcn"):
        assert abs(settings["dc_level"]) >= 32767


# TRIM DECODER


@pytest.mark.parametrize("code", [0, 1, 31, 32, 62, 63])
def test_trim_lines_are_the_thermometer_of_the_pins(build, code):
    rows = rows_of(build, mode="dc", trim=code, cycles=4)
    for row in rows:
        lines = int(row[4], 16)
        assert [(lines >> k) & 1 for k in range(63)] == trimlines.thermometer(code)
    assert int(rows[-1][3]) == 0


def test_trim_lines_follow_a_change_of_the_pins(build):
    rows = rows_of(build, mode="dc", trim=5, cycles=12, change_at_a=3, change_to_a=40)
    assert int(rows[2][4], 16) == (1 << 5) - 1
    assert int(rows[-1][4], 16) == (1 << 40) - 1


# SETTLE


def settle_edges(settle_out):
    """Settle as each rising edge after reset samples it (edge 0 sees the reset value)."""
    return np.concatenate(([1], settle_out[:-1]))


def test_settle_after_reset_default_length(build):
    cycles = 2 ** 14 + 50
    _, settle_out, _, unknowns = run(build, settle=2 ** 14, mode="dc", cycles=cycles)
    sampled = settle_edges(settle_out)
    assert unknowns == 0
    assert sampled.sum() == 2 ** 14
    assert np.all(sampled[:2 ** 14] == 1)


def test_settle_after_reset_short(build):
    _, settle_out, _, _ = run(build, mode="dc", cycles=300)
    sampled = settle_edges(settle_out)
    assert sampled.sum() == SHORT_SETTLE
    assert settle_out[SHORT_SETTLE - 2] == 1 and settle_out[SHORT_SETTLE - 1] == 0


def test_settle_restarts_on_trim_change_without_touching_taps(build):
    cycles = 600
    stimulus = dict(mode="sine", sine_step=16384, sine_amplitude=46396, cycles=cycles)
    tap_plain, settle_plain, _, _ = run(build, **stimulus)
    tap, settle_out, _, _ = run(build, change_at_a=200, change_to_a=30, change_at_b=240, change_to_b=40, **stimulus)

    assert np.array_equal(tap, tap_plain)
    assert settle_plain[SHORT_SETTLE:].sum() == 0

    # Trim moves after edge 200 and passes two synchronizer flops, so edge 203 sees
    # the change. The second change, at edge 243, restarts a count still running.
    assert settle_out[SHORT_SETTLE:203].sum() == 0
    end = 243 + SHORT_SETTLE
    assert np.all(settle_out[203:end] == 1)
    assert settle_out[end:].sum() == 0


def test_settle_ignores_steady_trim(build):
    _, settle_out, _, _ = run(build, trim=0, mode="dc", cycles=200)
    assert settle_edges(settle_out).sum() == SHORT_SETTLE
    _, settle_out, _, _ = run(build, trim=63, mode="dc", cycles=200)
    assert settle_edges(settle_out).sum() == SHORT_SETTLE
