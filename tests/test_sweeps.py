import pytest

from furtapstim.sweeps import SweepError, corner_of, markdown, summarise

HEADER = "row,where,value,unit,netlist\n"


def test_least_greatest_and_count_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "trim_step,tt sample 1,0.67,%,schematic\n"
                    "trim_step,tt sample 2,0.69,%,schematic\n"
                    "trim_step,tt sample 3,0.66,%,schematic\n"
                    "trim_step,slow sample 1,0.61,%,schematic\n"
                    "noise,fast,18.6,uV,schematic\n")
    table = summarise(path)
    assert table["trim_step", "tt"][:3] == (0.66, 0.69, 3)
    assert table["trim_step", "slow"][:3] == (0.61, 0.61, 1)
    text = markdown(table)
    assert "| trim_step | % | 0.66 to 0.69 (3) | 0.61 |  |" in text
    assert "| noise | uV |  |  | 18.6 |" in text


def test_order_of_samples_does_not_move_the_extremes(tmp_path):
    forward, backward = tmp_path / "a.csv", tmp_path / "b.csv"
    forward.write_text(HEADER + "r,tt sample 1,-2,V,x\nr,tt sample 2,5,V,x\n")
    backward.write_text(HEADER + "r,tt sample 1,5,V,x\nr,tt sample 2,-2,V,x\n")
    assert summarise(forward)["r", "tt"][:2] == summarise(backward)["r", "tt"][:2] == (-2.0, 5.0)


def test_corner_names():
    assert corner_of("fast_hot_low_supply") == "fast_hot_low_supply"
    assert corner_of("slow sample 300") == "slow"
    with pytest.raises(SweepError):
        corner_of("slow sample x")


def test_missing_garbled_or_empty_file_fails(tmp_path):
    with pytest.raises(SweepError, match="cannot read"):
        summarise(tmp_path / "absent.csv")
    (tmp_path / "header.csv").write_text("row,value\nr,1\n")
    with pytest.raises(SweepError, match="header"):
        summarise(tmp_path / "header.csv")
    (tmp_path / "empty.csv").write_text(HEADER)
    with pytest.raises(SweepError, match="no values"):
        summarise(tmp_path / "empty.csv")
    (tmp_path / "text.csv").write_text(HEADER + "r,tt,nan?,V,x\n")
    with pytest.raises(SweepError, match="not a number"):
        summarise(tmp_path / "text.csv")
    (tmp_path / "short.csv").write_text(HEADER + "r,tt,1\n")
    with pytest.raises(SweepError, match="fields"):
        summarise(tmp_path / "short.csv")
