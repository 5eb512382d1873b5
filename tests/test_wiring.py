import pytest

from honedslew.wiring import input_capacitance, main, mismatch, pair_table, read_capacitors, totals
from honedslew.waveform import MeasurementError

NETLIST = """* ota, extracted
.subckt ota vdd vss inp inn
X0 da inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=7
C0 da vss 30f
C1 db vss 2.8e-14
C2 da db 0.004p
C3 inp inn 7.3f
C4 inp vss 18.9f
C5 inn vss 18.9f
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "ota.spice"
    path.write_text(text)
    return path


def test_totals_with_every_unit(tmp_path):
    total = totals(read_capacitors(write(tmp_path, NETLIST)))
    assert total["da"] == pytest.approx(34e-15)
    assert total["db"] == pytest.approx(32e-15)
    assert total["inp"] == pytest.approx(26.2e-15)


def test_mismatch_in_both_orders():
    assert mismatch(34.0, 32.0) == pytest.approx(200 * 2 / 66)
    assert mismatch(32.0, 34.0) == pytest.approx(200 * 2 / 66)


def test_pair_table_keeps_the_order_of_the_pair(tmp_path):
    total = totals(read_capacitors(write(tmp_path, NETLIST)))
    (first, second, c1, c2, percent), = pair_table(total, [("db", "da")])
    assert (first, second) == ("db", "da")
    assert (c1, c2) == (pytest.approx(32.0), pytest.approx(34.0))
    assert percent == pytest.approx(6.06, abs=0.01)


def test_input_capacitance_in_both_modes(tmp_path):
    between = read_capacitors(write(tmp_path, NETLIST))
    inputs = input_capacitance(between, totals(between))
    assert inputs["across_ff"] == pytest.approx(7.3)
    assert inputs["differential_ff"]["inp"] == pytest.approx(33.5)
    assert inputs["common_ff"]["inn"] == pytest.approx(18.9)


def test_limit_fails_the_command(tmp_path, capsys):
    path = write(tmp_path, NETLIST)
    assert main([str(path), "--pairs", "da:db", "--limit", "7"]) == 0
    assert main([str(path), "--pairs", "da:db", "--limit", "5"]) == 1
    assert "da/db more than 5 % apart" in capsys.readouterr().err


def test_printed_pairs_do_not_gate(tmp_path):
    assert main([str(write(tmp_path, NETLIST)), "--pairs", "", "--show", "da:db", "--limit", "1"]) == 0


def test_missing_net_fails(tmp_path):
    path = write(tmp_path, NETLIST)
    with pytest.raises(MeasurementError, match="xa"):
        pair_table(totals(read_capacitors(path)), [("xa", "xb")])
    assert main([str(path), "--pairs", "xa:xb"]) == 1


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not a capacitance"):
        read_capacitors(write(tmp_path, NETLIST.replace("30f", "3O.0f")))
    with pytest.raises(MeasurementError, match="two nets"):
        read_capacitors(write(tmp_path, "C0 da 30f\n"))


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no capacitors"):
        read_capacitors(write(tmp_path, "* nothing\n.end\n"))
    assert main([str(tmp_path / "absent.spice")]) == 1
