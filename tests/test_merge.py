import pytest

from furtapstim.merge import NetlistError, main, merge

SMALL = """* toy, extracted by Magic
.subckt toy vdd vbp vbc a0 c0 sump dp
X0 a0 vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X1 vdd vbp a0 vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X2 a0 vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58
+ w=4 l=8
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X4 c0 vbc a0 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X5 a0 vbc c0 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X6 sump dp c0 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=0.5 l=0.35
C0 a0 vdd 2.5e-15
C1 sump 0 1.5f
Rsubstrate untied_substrate 0 1m
.ends toy
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            fields = line.split()
            params = dict(item.split("=") for item in fields[6:])
            found[(fields[2], fields[5], float(params["l"]))] = params
    return found


def test_units_merge_to_summed_width():
    text, summary = merge(SMALL)
    found = devices(text)
    assert summary["mosfets_in"] == 7
    assert summary["dropped"] == 1
    assert summary["mosfets_out"] == 3
    unit = found[("vbp", "sky130_fd_pr__pfet_01v8", 8.0)]
    assert float(unit["w"]) == 12
    assert unit["nf"] == "3"
    assert float(unit["ad"]) == pytest.approx(3.48)
    cascode = found[("vbc", "sky130_fd_pr__pfet_01v8_lvt", 0.5)]
    assert float(cascode["w"]) == 2
    assert cascode["nf"] == "2"
    switch = found[("dp", "sky130_fd_pr__pfet_01v8_lvt", 0.35)]
    assert float(switch["w"]) == 0.5


def test_capacitances_and_other_elements_kept():
    text, summary = merge(SMALL)
    assert "C0 a0 vdd 2.5e-15" in text
    assert "C1 sump 0 1.5f" in text
    assert "Rsubstrate untied_substrate 0 1m" in text
    assert summary["capacitors"] == 2
    assert summary["capacitance_f"] == pytest.approx(4.0e-15)
    assert text.splitlines()[-1] == ".ends toy"


def test_lengths_kept_apart():
    other = SMALL.replace("X6 sump dp c0 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=0.5 l=0.35",
                          "X6 a0 vbc c0 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.35")
    _, summary = merge(other)
    assert summary["mosfets_out"] == 3


@pytest.mark.parametrize("broken", [
    "",
    SMALL.replace(".ends toy", ""),
    SMALL.replace("w=4 l=8\nX1", "w=4\nX1"),
    SMALL.replace("2.5e-15", "lots"),
    SMALL.replace("C1 sump 0 1.5f", "C1 sump 0"),
    "\n".join(line for line in SMALL.splitlines() if not line.startswith(("X", "+"))),
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(NetlistError):
        merge(broken)


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_merged_netlist(tmp_path):
    source = tmp_path / "toy.spice"
    source.write_text(SMALL)
    target = tmp_path / "merged" / "toy.spice"
    assert main([str(source), str(target)]) == 0
    assert "merged from" in target.read_text().splitlines()[0]
    assert len(devices(target.read_text())) == 3


def test_reversed_device_keeps_its_areas_on_their_nets():
    reversed_pair = """* toy, extracted by Magic
.subckt toy vdd dp c0 sump
X0 sump dp c0 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.0725 pd=0.79 as=0.145 ps=1.58 w=0.5 l=0.35
X1 c0 dp sump vdd sky130_fd_pr__pfet_01v8_lvt ad=0.0725 pd=0.79 as=0.145 ps=1.58 w=0.5 l=0.35
.ends toy
"""
    text, _ = merge(reversed_pair)
    switch = devices(text)[("dp", "sky130_fd_pr__pfet_01v8_lvt", 0.35)]
    assert text.splitlines()[2].split()[1] == "sump"
    assert float(switch["ad"]) == pytest.approx(0.2175)
    assert float(switch["as"]) == pytest.approx(0.2175)
    assert float(switch["pd"]) == pytest.approx(2.37)
    assert float(switch["ps"]) == pytest.approx(2.37)
