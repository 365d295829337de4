from pathlib import Path

import numpy as np
import pytest

from haskew import bench, lane, lane_step, spice

NETLIST = """* two cells
.subckt outer a b c vdd vss
x1 a n1 vdd vss inv
* a label
c1 n1 vss 2f
x2 n1 b vdd vss
+ inv
r1 b c 10
.ends outer
"""


def test_cut_keeps_the_ports_and_only_the_named_elements():
    cut = lane.cut_subckt(NETLIST, "outer", "outer_cut", ("x2", "c1"), {"inv": "inv_slow"})
    assert cut == [".subckt outer_cut a b c vdd vss", "c1 n1 vss 2f", "x2 n1 b vdd vss inv_slow", ".ends outer_cut"]


def test_cut_fails_on_a_missing_element_or_cell():
    with pytest.raises(ValueError, match="x3"):
        lane.cut_subckt(NETLIST, "outer", "outer_cut", ("x1", "x3"))
    with pytest.raises(ValueError, match="0 definitions"):
        lane.cut_subckt(NETLIST, "inner", "inner_cut", ("x1",))
    with pytest.raises(ValueError, match="no .ends"):
        lane.cut_subckt(NETLIST.replace(".ends outer", ""), "outer", "outer_cut", ("x1",))


def test_the_lane_holds_every_element_of_its_clock_path():
    text = (Path(lane.__file__).parent.parent / "spice/hs_lane.spice").read_text()
    cut = lane.cut_subckt(text, "hs_lane", "hs_lane_clock", lane.CLOCK_PATH, {"rx_deser": "hs_deser_clock"})
    assert any(line.startswith("xdes ") and line.endswith(" hs_deser_clock") for line in cut)
    assert not any(line.startswith(("xser ", "xdrv ", "xref ")) for line in cut)


def test_the_deserialiser_clock_cut_holds_every_load_of_the_sampling_clocks():
    text = (Path(lane.__file__).parent.parent / "spice/rx_deser.spice").read_text()
    loads = {line.split()[0].lower() for line in spice.logical_lines(text)
             if line.lower().startswith("x") and {"ck_s", "ckb_s"} & set(line.split()[1:-1])}
    assert loads == set(lane.DESERIALISER_CLOCK)
    cut = lane.cut_subckt(text, "rx_deser", "hs_deser_clock", lane.DESERIALISER_CLOCK)
    assert {line.split()[0] for line in cut[1:-1]} == loads


def test_crossing_shift_known_answer_and_sign():
    reference = np.arange(20) * 1e-9
    shift = lane_step.crossing_shift(reference, reference + 25e-12, 2e-9, 15e-9)
    assert shift == pytest.approx(np.full(shift.size, 25e-12))
    shift = lane_step.crossing_shift(reference + 25e-12, reference, 2e-9, 15e-9)
    assert shift == pytest.approx(np.full(shift.size, -25e-12))


def test_crossing_shift_refuses_other_edges_and_garbled_input():
    reference = np.arange(20) * 1e-9
    with pytest.raises(ValueError, match="from every reference"):
        lane_step.crossing_shift(reference, reference + 400e-12, 2e-9, 15e-9)
    with pytest.raises(ValueError, match="crossings in the window"):
        lane_step.crossing_shift(reference, np.arange(40) * 0.5e-9, 2e-9, 15e-9)
    with pytest.raises(ValueError, match="not a number"):
        lane_step.crossing_shift(reference, np.append(reference, np.nan), 2e-9, 15e-9)
    with pytest.raises(ValueError, match="no crossing"):
        lane_step.crossing_shift(reference, reference, 30e-9, 40e-9)


def test_compare_gives_the_largest_shift_with_its_sign():
    time = np.arange(0, 20e-9, 1e-12)

    def square(delay):
        return {"time": time, "v(ck_s)": np.where(((time - delay) % 1e-9) < 0.5e-9, 1.8, 0.0)}

    late = square(30e-12)
    late["v(ck_s)"][(time > 12.02e-9) & (time < 12.05e-9)] = 0.0
    figures = lane_step.compare(square(0.0), late, {"v(ck_s)": 0.9}, 5e-9, 18e-9)
    mean, largest = figures["v(ck_s)"]
    assert 29 < mean < 32
    assert largest == pytest.approx(50, abs=1.5)
    mean, largest = lane_step.compare(late, square(0.0), {"v(ck_s)": 0.9}, 5e-9, 18e-9)["v(ck_s)"]
    assert largest == pytest.approx(-50, abs=1.5)


def test_crossing_shift_refuses_an_empty_reference():
    with pytest.raises(ValueError, match="no crossing"):
        lane_step.crossing_shift([], [3e-9], 2e-9, 15e-9)


def test_lane_decks_hold_the_mux_outputs_for_the_operating_point_alone(tmp_path, monkeypatch):
    for name, value in dict(SIGNOFF_CORNER="ff", SIGNOFF_VDD="1.89", SIGNOFF_VDD_TX="1.89", SIGNOFF_TEMP="-20",
                            SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice").items():
        monkeypatch.setenv(name, value)
    corner = bench.Corner("lane")
    sent, neighbour_a, neighbour_b = lane.lane_pattern()
    deck, _ = lane.lane_deck(corner, sent, neighbour_a, neighbour_b, 128, 0, 20e-9, lane.R7)
    assert deck.splitlines().count(".ic v(xlane.ck_q)=0 v(xlane.q)=0") == 1
    clock = lane.clock_path_deck(corner, 128, 0).splitlines()
    # the clock path's cut holds the clock mux but not the data mux
    assert clock.count(".ic v(xlane.ck_q)=0") == 1
    assert "uic" not in deck + "\n".join(clock)

