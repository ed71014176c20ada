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
