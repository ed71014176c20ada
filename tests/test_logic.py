import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from furtapstim import vectors

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

GOOD_REPORT = f"checks = {logic.LOGIC_CHECKS}\nfailures = 0\n"

STUB_MODEL = """
module fts_dac_model (input logic clk, input logic [15:0] tap, output real vout, output real vmean);
endmodule
"""


def require_icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed; the logic tests cannot run")


def rtl_copy(tmp_path, file_name=None, old=None, new=""):
    folder = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", folder)
    if file_name:
        path = folder / file_name
        text = path.read_text()
        assert text.count(old) == 1
        path.write_text(text.replace(old, new))
    return folder


def case_copy(tmp_path):
    folder = tmp_path / "cases"
    shutil.copytree(CASES / vectors.VECTOR_FOLDER, folder / vectors.VECTOR_FOLDER)
    shutil.copy(CASES / vectors.MODEL_FILE, folder)
    return folder


# REPORT PARSING


def test_clean_report_passes():
    assert logic.parse_logic_report(GOOD_REPORT) == (0, [])
    assert logic.parse_reset_report("known_before_reset = 0\nreset_unknowns = 0\n") == 0


def test_failures_are_counted_and_named():
    text = f"FAIL level_dc_positive: model mean 1.0 V\nFAIL width_ramp: 3\nchecks = {logic.LOGIC_CHECKS}\nfailures = 2\n"
    failures, failed = logic.parse_logic_report(text)
    assert failures == 2
    assert failed[0].startswith("FAIL level_dc_positive") and failed[1].startswith("FAIL width_ramp")
    assert logic.parse_reset_report("known_before_reset = 0\nFAIL mode 3: 7\nreset_unknowns = 7\n") == 7


@pytest.mark.parametrize("text", [
    "",
    f"checks = {logic.LOGIC_CHECKS}\n",
    f"checks = {logic.LOGIC_CHECKS}\nfailures = x\n",
    f"checks = {logic.LOGIC_CHECKS}\nfailures = -1\n",
    f"checks = {logic.LOGIC_CHECKS}\nfailures = 0\nfailures = 0\n",
    f"failures = 0\nchecks = {logic.LOGIC_CHECKS}\n",
    f"checks = {logic.LOGIC_CHECKS - 1}\nfailures = 0\n",
    f"checks = {logic.LOGIC_CHECKS}\nfailures = 1\n",
    f"FAIL tone: 1\nchecks = {logic.LOGIC_CHECKS}\nfailures = 0\n",
])
def test_garbled_logic_report_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_logic_report(text)


@pytest.mark.parametrize("text", [
    "",
    "known_before_reset = 0\n",
    "reset_unknowns = 0\n",
    "known_before_reset = 3\nreset_unknowns = 0\n",
    "known_before_reset = 0\nreset_unknowns = many\n",
])
def test_garbled_reset_report_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset_report(text)


def test_run_folder_is_required(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) != 0


# VECTOR FILES


def test_vector_files_are_current(tmp_path):
    vectors.write(tmp_path)
    for name in vectors.CASES:
        path = Path(vectors.VECTOR_FOLDER) / f"{name}.txt"
        assert (tmp_path / path).read_text() == (CASES / path).read_text(), name
    assert (tmp_path / vectors.MODEL_FILE).read_text() == (CASES / vectors.MODEL_FILE).read_text()


def test_vector_file_round_trip():
    settings, bits = vectors.read_vectors(CASES / vectors.VECTOR_FOLDER / "pattern_0111.txt")
    assert settings["mode"] == "pattern" and settings["pattern"] == 7
    assert list(bits[:8]) == [0, 1, 1, 1, 0, 1, 1, 1]


def test_ideal_model_span():
    # 1.0 Vpp at u = +-0.75 needs 0.667 V, and the middle code sits 2% above it
    assert vectors.model_span(CASES / vectors.MODEL_FILE) == pytest.approx(0.68, rel=1e-6)


def test_missing_vector_file_fails(tmp_path):
    cases = case_copy(tmp_path)
    (cases / vectors.VECTOR_FOLDER / "ramp.txt").unlink()
    with pytest.raises(vectors.VectorError):
        logic.write_vector_inputs(cases, tmp_path)


@pytest.mark.parametrize("old, new", [
    ("# Generated", "# Written"),
    ("cycles 4096", "cycles 4097"),
    ("sine_step 16384", "sine_step 16x84"),
    ("sine_step 16384\n", ""),
    ("\n1", "\n2"),
    ("mode sine", "mode square"),
])
def test_garbled_vector_file_fails(tmp_path, old, new):
    cases = case_copy(tmp_path)
    path = cases / vectors.VECTOR_FOLDER / "tone.txt"
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(vectors.VectorError):
        logic.write_vector_inputs(cases, tmp_path)


def test_truncated_vector_file_fails(tmp_path):
    cases = case_copy(tmp_path)
    path = cases / vectors.VECTOR_FOLDER / "dc_zero.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(vectors.VectorError):
        logic.write_vector_inputs(cases, tmp_path)


def test_garbled_model_file_fails(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text((CASES / vectors.MODEL_FILE).read_text().replace("transresistance 2500.0", "transresistance 2k5"))
    with pytest.raises(vectors.VectorError):
        vectors.model_span(path)


# SIMULATOR FAILURES


@pytest.mark.parametrize("body", [
    "initial $finish;",
    'initial begin $display("failures = 0"); $finish; end',
    'initial $fatal(1, "stop");',
])
def test_bench_that_never_reports_fails(tmp_path, body):
    require_icarus()
    bench = tmp_path / "bench.sv"
    bench.write_text(f"module fts_logic_tb;\n  {body}\nendmodule\n")
    model = tmp_path / "model.sv"
    model.write_text(STUB_MODEL)
    with pytest.raises(logic.BenchError):
        logic.logic_bench(tmp_path / "run", bench=bench, model=model)


def test_bench_that_does_not_compile_fails(tmp_path):
    require_icarus()
    rtl = rtl_copy(tmp_path, "fts_ciff.sv", "assign bit_out = last_bit;", "assign bit_out = last_bit")
    model = tmp_path / "model.sv"
    model.write_text(STUB_MODEL)
    with pytest.raises(logic.BenchError):
        logic.logic_bench(tmp_path / "run", rtl_folder=rtl, model=model)


# RESET TEST


def test_reset_test_passes_on_the_design(tmp_path):
    require_icarus()
    assert logic.reset_test(tmp_path) == 0


@pytest.mark.parametrize("file_name, line", [
    ("fts_stim.sv", "      pattern_index <= 2'd3;\n"),   # seen in pattern mode only
    ("fts_stim_source.sv", "      phase        <= '0;\n"),  # seen in sine mode only
    ("fts_ciff.sv", "      x2_sum    <= '0;\n"),
    ("fts_settle.sv", "      count     <= '0;\n"),
])
def test_reset_test_catches_a_missing_reset(tmp_path, file_name, line):
    require_icarus()
    rtl = rtl_copy(tmp_path, file_name, line)
    assert logic.reset_test(tmp_path / "run", rtl_folder=rtl) > 0


def test_reset_test_refuses_an_initial_value(tmp_path):
    require_icarus()
    rtl = rtl_copy(tmp_path, "fts_stim_source.sv", "  logic [23:0]        phase;", "  logic [23:0]        phase = '0;")
    with pytest.raises(logic.BenchError):
        logic.reset_test(tmp_path / "run", rtl_folder=rtl)


# WHOLE BENCH


def test_bench_passes_on_the_design(tmp_path):
    require_icarus()
    assert logic.logic_bench(tmp_path) == (0, [])


def test_level_check_catches_a_factor_of_two(tmp_path, monkeypatch):
    require_icarus()
    span = vectors.model_span(CASES / vectors.MODEL_FILE)
    monkeypatch.setattr(logic.vectors, "model_span", lambda path: 2 * span)
    failures, failed = logic.logic_bench(tmp_path)
    assert sorted(line.split(":")[0] for line in failed) == ["FAIL level_dc_negative", "FAIL level_dc_positive"]


def test_bench_catches_the_planted_fault(tmp_path):
    require_icarus()
    project = tmp_path / "project"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, project / folder)
    patch = ROOT / "tests" / "faults" / "ciff_x3_shift.patch"
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    failures, failed = logic.logic_bench(tmp_path / "run", rtl_folder=project / "rtl")
    assert failures > 0
    assert any(line.startswith("FAIL bitstream_") for line in failed)


def test_command_prints_both_figures(tmp_path):
    require_icarus()
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-2:] == ["failures = 0", "reset_unknowns = 0"]
