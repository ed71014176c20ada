import pytest

from furtapstim.tapfir import TapReportError, main, read_currents, tap_errors_pct
from furtapstim.weights import WEIGHTS, stopband_db


def report(currents):
    return "\n".join(f"tap_ua_{tap} = {value:.6e}" for tap, value in enumerate(currents)) + "\n"


def test_ideal_currents_read_back():
    currents = [0.98 * weight for weight in WEIGHTS]
    assert read_currents(report(currents)) == pytest.approx(currents)
    assert max(abs(error) for error in tap_errors_pct(currents)) < 1e-9
    assert stopband_db(currents) == pytest.approx(48.39, abs=0.01)


def test_one_tap_high_reads_its_error():
    currents = [float(weight) for weight in WEIGHTS]
    currents[7] *= 1.03
    unit = sum(currents) / sum(WEIGHTS)
    errors = tap_errors_pct(currents)
    assert errors[7] == pytest.approx(100 * (1.03 / unit - 1))
    assert errors[7] == pytest.approx(2.61, abs=0.01)
    assert errors[0] < 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_tap_found_in_both_orders(order, tmp_path, capsys):
    currents = [float(weight) for weight in WEIGHTS]
    currents[2] *= 1 + order * 0.04
    currents[9] *= 1 - order * 0.01
    path = tmp_path / "taps.txt"
    path.write_text(report(currents))
    assert main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["tap_error_worst"] == "2"
    assert float(printed["tap_error_max_pct"]) == pytest.approx(4.0, abs=0.1)
    assert float(printed["stopband_db"]) < 48.0


def test_missing_tap_fails():
    with pytest.raises(TapReportError):
        read_currents(report([float(weight) for weight in WEIGHTS[:-1]]))


def test_garbled_value_fails():
    with pytest.raises(TapReportError):
        read_currents(report([float(weight) for weight in WEIGHTS]).replace("tap_ua_4 = 2.000000e+01", "tap_ua_4 = nan-ish"))


def test_negative_current_fails():
    with pytest.raises(TapReportError):
        read_currents(report([-float(weight) for weight in WEIGHTS]))


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.txt")]) == 1
