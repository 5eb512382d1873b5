import numpy as np
import pytest

from honedslew.agreement import DECK, kit_cells, mean_difference, model_window, modulator_deck
from honedslew.model import ideal_parameters
from honedslew.modulator import WINDOW_CYCLES, ideal_loop
from honedslew.waveform import MeasurementError

TEMPLATE = """honedslew test deck
.include ../design/spice/honedslew.sp
.param input_fs=0
vsupply vdd 0 {vdd}
.end
"""


# DECK ASSEMBLY

def test_deck_takes_header_netlist_and_input():
    deck = modulator_deck(TEMPLATE, "/run/header.spice", "/run/cells.spice", "/root/honedslew.sp", -0.5).splitlines()
    assert deck[0] == "honedslew test deck"
    assert deck[1:4] == [".include /run/header.spice", ".include /run/cells.spice", ".include /root/honedslew.sp"]
    assert ".param input_fs=-0.5" in deck
    assert ".param input_fs=0" not in deck
    assert not any("../design" in line for line in deck)


def test_bench_deck_has_the_lines_replaced():
    with open(DECK) as handle:
        deck = modulator_deck(handle.read(), "h.spice", "c.spice", "l.sp", 0.5)
    assert ".param input_fs=0.5" in deck.splitlines()
    assert deck.index(".include h.spice") < deck.index(".include c.spice") < deck.index(".include l.sp")


@pytest.mark.parametrize("text", [
    TEMPLATE.replace(".param input_fs=0\n", ""),
    TEMPLATE.replace(".include ../design/spice/honedslew.sp\n", ""),
    TEMPLATE + ".param input_fs=0\n",
    TEMPLATE.split("\n", 1)[1],
    "",
])
def test_deck_without_its_lines_fails(text):
    with pytest.raises(MeasurementError):
        modulator_deck(text, "h", "c", "l", 0.0)


# MEAN DIFFERENCE

def test_mean_difference_known():
    assert mean_difference(np.array([1, 1, 1, 0]), np.array([1, 0, 0, 0])) == pytest.approx(1.0)
    assert mean_difference(np.array([1, 0, 0, 0]), np.array([1, 1, 1, 0])) == pytest.approx(1.0)
    assert mean_difference(np.array([1, 1, 0, 0]), np.array([1, 0, 1, 0])) == 0


def test_mean_difference_needs_equal_windows():
    with pytest.raises(MeasurementError):
        mean_difference(np.array([1, 0]), np.array([1, 0, 1]))


# MODEL FROM GIVEN STATES

@pytest.mark.parametrize("input_fs,x1,x2", [(0.0, 0.3, -0.2), (0.5, 1.1, 0.4), (-0.5, -0.7, 0.1)])
def test_ideal_model_follows_the_ideal_loop_from_the_same_states(input_fs, x1, x2):
    bits, model_x1, model_x2 = model_window(ideal_parameters(), input_fs, x1, x2)
    expected_bits, expected_x1, expected_x2 = ideal_loop(input_fs, WINDOW_CYCLES, x1=x1, x2=x2)
    assert len(bits) == WINDOW_CYCLES
    assert np.array_equal(bits, expected_bits)
    assert model_x1[0] == pytest.approx(x1) and model_x2[0] == pytest.approx(x2)
    assert np.allclose(model_x1, expected_x1, atol=1e-6)


# STANDARD CELLS THAT THE TESTBENCH PLACES

LIBRARY = """* kit
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def test_kit_cells_copies_only_what_the_netlist_lacks():
    deck = "xload clk bs 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1\nxbuf a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\n"
    netlist = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    text = kit_cells(deck, netlist, LIBRARY)
    assert text.startswith(".subckt sky130_fd_sc_hd__dfxtp_1")
    assert text.count(".subckt") == 1 and text.rstrip().endswith(".ends")
    assert kit_cells("no cells here\n", netlist, LIBRARY) == ""


def test_kit_cells_fails_for_a_cell_the_kit_lacks():
    with pytest.raises(MeasurementError):
        kit_cells("x1 a b sky130_fd_sc_hd__nokit_1\n", "", LIBRARY)
