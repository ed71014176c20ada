import numpy as np
import pytest

from furtapstim.fit import RecordError
from furtapstim.records import cycle_samples, read_wrdata


def write(path, time, columns, names=None):
    names = names or ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in table) + "\n")


def test_samples_land_mid_cycle_with_sign_and_bits(tmp_path):
    time = np.arange(0, 100e-9 + 1e-12, 0.5e-9)
    cycle = np.floor((time - 2.5e-9) / 10e-9)
    bits = (cycle.astype(int) % 3 == 0).astype(float) * 1.8
    write(tmp_path / "run.txt", time, {"v(outp)": 0.9 + 0.01 * cycle, "v(outn)": 0.9 - 0.01 * cycle, "v(tap0)": bits})
    samples, stream = cycle_samples(tmp_path / "run.txt", 1.8)
    assert len(samples) == 10
    assert samples == pytest.approx(0.02 * np.arange(10))
    assert list(stream) == [1, 0, 0, 1, 0, 0, 1, 0, 0, 1]


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")
    (tmp_path / "bad.txt").write_text("time v(outp)\n0 1\n1e-9 x\n")
    with pytest.raises(RecordError, match="garbled"):
        read_wrdata(tmp_path / "bad.txt")
    time = np.arange(0, 50e-9, 1e-9)
    write(tmp_path / "short.txt", time, {"v(outp)": time, "v(tap0)": time})
    with pytest.raises(RecordError, match="no column v\\(outn\\)"):
        cycle_samples(tmp_path / "short.txt", 1.8)


def test_tap_caught_mid_edge_fails(tmp_path):
    time = np.arange(0, 50e-9, 1e-9)
    write(tmp_path / "edge.txt", time, {"v(outp)": time, "v(outn)": time, "v(tap0)": np.full(len(time), 0.9)})
    with pytest.raises(RecordError, match="mid-rail"):
        cycle_samples(tmp_path / "edge.txt", 1.8)


# ECHOED FIGURES OF A COMMAND BENCH'S DECK

def test_echoed_values_by_name():
    from furtapstim.bench import echoed
    log = "noise\nstartup_outp = 0.9\nstartup_outn = 0.91\nother = 3\n"
    assert echoed(log, "startup_", ("outp", "outn")) == {"outp": 0.9, "outn": 0.91}


def test_echoed_missing_repeated_or_garbled_fails():
    from furtapstim.bench import BenchError, echoed
    with pytest.raises(BenchError, match="once each"):
        echoed("static_high = 1\n", "static_", ("high", "low"))
    with pytest.raises(BenchError, match="once each"):
        echoed("static_high = 1\nstatic_high = 2\nstatic_low = 0\n", "static_", ("high", "low"))
    with pytest.raises(BenchError, match="not a number"):
        echoed("static_high = x\nstatic_low = 0\n", "static_", ("high", "low"))


# STREAM FROM THE RESET STATE

def test_reset_history_puts_the_first_level_at_mid_scale():
    from furtapstim.fit import fir_levels
    from furtapstim.records import with_reset_history
    weights = [1, 3, 7, 13, 20, 27, 32, 35, 35, 32, 27, 20, 13, 7, 3, 1]
    stream = with_reset_history([1, 1, 1, 0, 1])
    assert len(stream) == 20
    assert list(stream[:4]) == [0, 1, 0, 1] and list(stream[13:16]) == [1, 0, 1]
    levels = fir_levels(stream, weights)
    assert levels[0] == pytest.approx(0.0, abs=1e-12)
    # One more 1 shifted in leaves only tap[0] unbalanced.
    assert levels[1] == pytest.approx(2 * weights[0] / sum(weights), rel=1e-9)


def test_reset_history_refuses_a_cycle_past_the_reset():
    from furtapstim.records import with_reset_history
    with pytest.raises(RecordError, match="reset value"):
        with_reset_history([0, 1, 1])
    with pytest.raises(RecordError, match="non-empty"):
        with_reset_history([])


# WHOLE-DAC DECK

class FakeCorner:
    def __init__(self, folder):
        self.folder = folder
        self.includes = '.include "header.spice"'


def test_deck_names_a_lowercase_copy_of_its_image(tmp_path, monkeypatch):
    from furtapstim import bench
    (tmp_path / "build" / "cosim").mkdir(parents=True)
    (tmp_path / "build" / "cosim" / "p0101.vvp").write_text("image")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "stim_fixture.sp").write_text("* FIXTURE\n")
    run = tmp_path / "Run"
    run.mkdir()
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    deck = bench.dac_deck(FakeCorner(run), "title", "p0101", "* BODY")
    assert 'sim_args=["stim_p0101.vvp"]' in deck
    assert (run / "stim_p0101.vvp").read_text() == "image"
    assert ".param reset_state = 0" in deck and ".ic" not in deck


def test_reset_state_holds_0x5555_at_the_operating_point(tmp_path, monkeypatch):
    from furtapstim import bench
    (tmp_path / "build" / "cosim").mkdir(parents=True)
    (tmp_path / "build" / "cosim" / "dcp.vvp").write_text("image")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "stim_fixture.sp").write_text("* FIXTURE\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    deck = bench.dac_deck(FakeCorner(tmp_path), "title", "dcp", "* BODY", reset_state=True)
    assert ".param reset_state = 1" in deck
    line = next(line for line in deck.splitlines() if line.startswith(".ic "))
    assert "v(tap0)={vdd * 1}" in line and "v(tap1)={vdd * 0}" in line and "v(tap15)={vdd * 0}" in line
    assert line.count("{vdd * 1}") == 8


def test_deck_without_its_image_fails(tmp_path, monkeypatch):
    from furtapstim import bench
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.BenchError, match="make cosim"):
        bench.dac_deck(FakeCorner(tmp_path), "title", "dcp", "* BODY")
