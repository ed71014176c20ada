import os

import pytest

from furtapstim.runtimes import RuntimeReportError, bench_runs, main, table

START = 1_700_000_000


def make_run(folder, start, seconds, deck=False, nested=None):
    folder.mkdir(parents=True)
    begin = folder / ("run.log.cmd" if deck else "command.log.cmd")
    begin.write_text("ngspice\n")
    os.utime(begin, (start, start))
    (folder / "cells.spice").write_text("")
    os.utime(folder / "cells.spice", (start - 5, start - 5))
    last = folder / (nested or ".") / "out.txt"
    last.parent.mkdir(parents=True, exist_ok=True)
    last.write_text("x\n")
    os.utime(last, (start + seconds, start + seconds))


def test_known_times_with_the_longest_run_and_order(tmp_path):
    make_run(tmp_path / "tone" / "tt", START, 660, deck=True)
    make_run(tmp_path / "isi" / "tt", START, 120)
    make_run(tmp_path / "isi" / "slow", START + 30, 300, nested="p0101")
    make_run(tmp_path / "isi" / "fast", START, 200)
    benches = bench_runs(tmp_path)
    assert sorted(benches["isi"]) == [(120, "tt"), (200, "fast"), (300, "slow")]
    lines = table(benches).splitlines()
    assert lines[2] == "| tone | 1 | 11.0 min | 11.0 min (tt) |"
    assert lines[3] == "| isi | 3 | 10.3 min | 5.0 min (slow) |"
    assert lines[4] == "| all | 4 | 21.3 min | |"


def test_longest_run_is_found_in_either_order(tmp_path):
    for root, first, second, longest in (("a", 30, 20, "s1"), ("b", 20, 30, "s2")):
        make_run(tmp_path / root / "model" / "s1", START, first)
        make_run(tmp_path / root / "model" / "s2", START, second)
        assert table(bench_runs(tmp_path / root)).splitlines()[2] == f"| model | 2 | 50 s | 30 s ({longest}) |"


def test_missing_or_empty_folders_fail(tmp_path):
    with pytest.raises(RuntimeReportError, match="not a folder"):
        bench_runs(tmp_path / "absent")
    with pytest.raises(RuntimeReportError, match="holds no bench"):
        bench_runs(tmp_path)
    (tmp_path / "tone" / "tt").mkdir(parents=True)
    (tmp_path / "tone" / "tt" / "run.log").write_text("")
    with pytest.raises(RuntimeReportError, match="no run found"):
        bench_runs(tmp_path)
    with pytest.raises(SystemExit, match="no run found"):
        main([str(tmp_path)])
    with pytest.raises(SystemExit, match="usage"):
        main([])
