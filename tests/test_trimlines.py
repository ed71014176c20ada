from pathlib import Path

import pytest

from furtapstim import trimlines

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("code, ones", [(0, 0), (1, 1), (31, 31), (32, 32), (63, 63)])
def test_thermometer_turns_on_the_lowest_lines(code, ones):
    levels = trimlines.thermometer(code)
    assert len(levels) == 63
    assert levels == [1] * ones + [0] * (63 - ones)


@pytest.mark.parametrize("code", [-1, 64, 2.0, "31", True, None])
def test_thermometer_rejects_a_bad_code(code):
    with pytest.raises(ValueError):
        trimlines.thermometer(code)


def test_pins_run_from_the_highest_line():
    names = trimlines.pins()
    assert names[0] == "trim_on62" and names[-1] == "trim_on0"
    assert len(set(names)) == 63
    assert trimlines.pin_lines().split() == sum((["+"] + names[k:k + 21] for k in range(0, 63, 21)), [])


def test_code_sources_set_line_k_from_code_above_k():
    text = trimlines.code_sources()
    assert "vtrim_on0 trim_src0 0 {tcode > 0 ? vdd : 0}" in text
    assert "vtrim_on62 trim_src62 0 {tcode > 62 ? vdd : 0}" in text
    assert text.count("\nrtrim_on") == 63


def test_sweep_sources_switch_half_a_code_above_k():
    text = trimlines.sweep_sources()
    assert "btrim_on5 trim_src5 0 v = v(code) > 5.5 ? {vdd} : 0" in text
    assert text.count("\nbtrim_on") == 63


@pytest.mark.parametrize("name", trimlines.FRAGMENTS)
def test_committed_fragments_match_the_generator(name):
    expected = trimlines.HEADER + trimlines.fragments()[name]
    assert (ROOT / "benches" / name).read_text() == expected, "run python -m furtapstim.trimlines"
