import pytest

from furtapstim import demo

LOG = """running block simulations
sndr_db = 80.81
tone_vpp = 0.7303
stopband_db = 48.39
"""


def test_prints_sndr_level_and_full_scale(tmp_path, capsys):
    (tmp_path / "command.log").write_text(LOG)
    demo.main([str(tmp_path)])
    line = capsys.readouterr().out
    assert "in-band SNDR 80.8 dB" in line
    assert "output level 0.7303 Vpp" in line
    assert "full scale 1.0316 Vpp" in line


def test_tone_fraction_is_minus_three_dbfs():
    assert demo.TONE_FRACTION == pytest.approx(10 ** (-3 / 20), rel=1e-4)


@pytest.mark.parametrize("text", ["", "sndr_db = 80.81\n", "sndr_db = 80.81\ntone_vpp = high\n"])
def test_a_failed_bench_stops_the_demo(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(SystemExit) as stop:
        demo.main([str(tmp_path)])
    assert str(stop.value).startswith("error:")


def test_a_missing_run_stops_the_demo(tmp_path):
    with pytest.raises(SystemExit) as stop:
        demo.main([str(tmp_path / "absent")])
    assert "missing" in str(stop.value)
