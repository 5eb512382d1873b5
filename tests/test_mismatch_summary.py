import math

import pytest

from honedslew.mismatch import main, read_draw, summary
from honedslew.waveform import MeasurementError


def draw(offset, idle=100.0, cm=1.0, drift=0.1):
    return {"offset_mv": offset, "idle_current_na": idle, "output_cm_mv": cm, "output_cm_drift_mv": drift}


def test_summary_of_known_offsets():
    result = summary([draw(1.0), draw(-1.0), draw(3.0), draw(-3.0)])
    assert result["offset_mean_mv"] == pytest.approx(0.0)
    assert result["offset_sigma_mv"] == pytest.approx(math.sqrt(20 / 3))
    assert result["offset_3sigma_mv"] == pytest.approx(3 * math.sqrt(20 / 3))


def test_largest_offset_in_both_orders():
    assert summary([draw(-5.0), draw(2.0)])["offset_largest_mv"] == -5.0
    assert summary([draw(2.0), draw(-5.0)])["offset_largest_mv"] == -5.0
    assert summary([draw(2.0), draw(-5.0)])["draws_past_share"] == 1


def test_idle_extremes_in_both_orders():
    for order in ([draw(0, 90.0), draw(0, 120.0)], [draw(0, 120.0), draw(0, 90.0)]):
        result = summary(order)
        assert (result["idle_current_min_na"], result["idle_current_max_na"]) == (90.0, 120.0)


def test_worst_output_common_mode_in_both_orders():
    assert summary([draw(0, cm=-40.0), draw(0, cm=25.0)])["output_cm_worst_mv"] == -40.0
    assert summary([draw(0, cm=25.0), draw(0, cm=-40.0)])["output_cm_worst_mv"] == -40.0


def test_worst_common_mode_drift_in_both_orders():
    assert summary([draw(0, drift=-3.0), draw(0, drift=2.0)])["output_cm_drift_worst_mv"] == -3.0
    assert summary([draw(0, drift=2.0), draw(0, drift=-3.0)])["output_cm_drift_worst_mv"] == -3.0


def test_one_draw_is_no_spread():
    with pytest.raises(MeasurementError):
        summary([draw(1.0)])


def test_log_without_a_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("offset_mv = 1.0\nidle_current_na = 100\noutput_cm_mv = 3\n")
    with pytest.raises(MeasurementError, match="output_cm_drift_mv"):
        read_draw(log)


def test_main_on_draw_folders(tmp_path, capsys):
    for index, offset in enumerate((1.5, -0.5, 0.25), start=1):
        folder = tmp_path / f"tt_sample_{index}"
        folder.mkdir()
        (folder / "run.log").write_text(f"offset_mv = {offset}\nidle_current_na = 101\noutput_cm_mv = -2\noutput_cm_drift_mv = 0.5\n")
    table = tmp_path / "draws.csv"
    assert main([str(tmp_path), "--csv", str(table)]) == 0
    assert table.read_text().splitlines()[1] == "1,1.5,101,-2,0.5"
    assert "draws = 3" in capsys.readouterr().out


def test_main_on_garbled_log(tmp_path, capsys):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "run.log").write_text("offset_mv = nonsense\nidle_current_na = 1\noutput_cm_mv = 1\n")
    assert main([str(tmp_path), "--csv", str(tmp_path / "x.csv")]) == 1
    assert "error:" in capsys.readouterr().out
