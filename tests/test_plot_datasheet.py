import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_datasheet  # noqa: E402


def scan_log(path, ones, zeros):
    lines = ["misreads = 0"]
    for row, (one, zero) in enumerate(zip(ones, zeros)):
        lines += [f"row{row}_lowest_one_v = {one}", f"row{row}_highest_zero_v = {zero}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_levels_take_the_lowest_one_and_the_highest_zero(tmp_path):
    ones = [1.0] * 16
    zeros = [0.4] * 16
    ones[3], zeros[9] = 0.9, 0.5
    assert plot_datasheet.levels(scan_log(tmp_path / "a.log", ones, zeros)) == (0.9, 0.5)
    ones[3], ones[12] = 1.0, 0.85
    zeros[9], zeros[0] = 0.4, 0.45
    assert plot_datasheet.levels(scan_log(tmp_path / "b.log", ones, zeros)) == (0.85, 0.45)


def test_levels_leave_the_reference_row_out(tmp_path):
    path = scan_log(tmp_path / "post.log", [1.0] * 16, [0.4] * 16)
    path.write_text(path.read_text() + "reference_lowest_one_v = 0.2\nreference_highest_zero_v = 1.1\n")
    assert plot_datasheet.levels(path) == (1.0, 0.4)


def test_levels_refuse_a_missing_row(tmp_path):
    path = scan_log(tmp_path / "post.log", [1.0] * 15, [0.4] * 15)
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.levels(path)


def test_figures_refuse_a_missing_or_empty_log(tmp_path):
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.figures(tmp_path / "none.log")
    (tmp_path / "empty.log").write_text("ERROR power: DONE never rose\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.figures(tmp_path / "empty.log")


def test_table_reads_wrdata_and_refuses_a_short_row(tmp_path):
    good = tmp_path / "loop.txt"
    good.write_text(" frequency loop_db loop_deg\n 1 57.8 -0.01\n 10 57.7 -0.2\n")
    loop = plot_datasheet.table(good)
    assert loop["loop_db"] == [57.8, 57.7] and loop["frequency"] == [1.0, 10.0]
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency loop_db loop_deg\n 1 57.8\n 10 57.7 -0.2\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.table(bad)


def power_log(path, missing=None):
    lines = []
    for suffix in ("", "_hosted"):
        for part in plot_datasheet.CURRENT_PARTS:
            name = f"i_{part}{suffix}_ua"
            if name != missing:
                lines.append(f"{name} = 1.5")
    lines += ["i_avg_hold10_ua = 7.08", "i_avg_hosted_ua = 7.0", "i_avg_ua = 7.08"]
    folder = path / "spec" / "power" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return path


def test_current_plot_draws_both_scans(tmp_path):
    out = tmp_path / "current.png"
    plot_datasheet.plot_current(power_log(tmp_path / "run"), out)
    assert out.stat().st_size > 1000


@pytest.mark.parametrize("missing", ["i_drivers_ua", "i_controller_hosted_ua"])
def test_current_plot_refuses_a_missing_block(tmp_path, missing):
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.plot_current(power_log(tmp_path / "run", missing), tmp_path / "current.png")


def test_array_points_take_both_parities_at_every_corner(tmp_path):
    for index, corner in enumerate(plot_datasheet.CORNERS):
        folder = tmp_path / "spec" / "qcrit" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"qcrit_fc = 9\nqcrit_even_fc = {1 + index}\nqcrit_odd_fc = {2 + index}\n")
    points = plot_datasheet.array_points(tmp_path)
    assert points["tt"] == (1.0, 2.0)
    assert points["fs_hot"] == (5.0, 6.0)


def test_array_points_refuse_a_missing_corner(tmp_path):
    folder = tmp_path / "spec" / "qcrit" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("qcrit_even_fc = 1\nqcrit_odd_fc = 2\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.array_points(tmp_path)


def reference_run(tmp_path, skip=None):
    for index, corner in enumerate(plot_datasheet.CORNERS):
        if corner == skip:
            continue
        cell = tmp_path / "spec" / "reference_cell" / corner
        cell.mkdir(parents=True)
        bound = 1 if corner == "tt" else 0
        (cell / "command.log").write_text(f"qcrit_ref_fc = {100 + index}\nqcrit_ref_lower_bound = {bound}\n"
                                          f"qcrit_6t_fc = {20 + index}\nqcrit_paper_d_fc = 0.{index + 1}\n")
        array = tmp_path / "spec" / "qcrit" / corner
        array.mkdir(parents=True)
        (array / "post.log").write_text(f"qcrit_fc = {1 + index}\n")
    return tmp_path


def test_reference_points_keep_each_cell_and_the_bound(tmp_path):
    points = plot_datasheet.reference_points(reference_run(tmp_path))
    assert points["tt"] == {"reference": 100, "bound": True, "six": 20, "two": 1, "paper": 0.1}
    assert points["fs_hot"] == {"reference": 104, "bound": False, "six": 24, "two": 5, "paper": 0.5}
    plot_datasheet.plot_reference(tmp_path, tmp_path / "reference.png")
    assert (tmp_path / "reference.png").stat().st_size > 0


def test_reference_points_refuse_a_missing_corner(tmp_path):
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.reference_points(reference_run(tmp_path, skip="sf_cold"))


def test_long_curves_keep_each_source_apart(tmp_path):
    path = tmp_path / "long_curves.csv"
    path.write_text("source,hold_us,qcrit_fc,bracket_low_fc,bracket_high_fc,v0_read_mv,v1_read_mv\n"
                    "model,0.1,1.4,,,450,1160\nmodel,100,0.2,,,700,1100\n"
                    "transistor,10,1.1,1.09,1.11,500,\ntransistor_upset,40,0,,,760,\n")
    curves = plot_datasheet.long_curves(path)
    assert curves["model"] == [(0.1, 1.4), (100.0, 0.2)]
    assert curves["transistor"] == [(10.0, 1.1)]
    assert curves["transistor_upset"] == [(40.0, 0.0)]


@pytest.mark.parametrize("text", [None, "source,hold_us,qcrit_fc\ntransistor,10,1.1\n"])
def test_long_curves_refuse_a_missing_file_or_model(tmp_path, text):
    path = tmp_path / "long_curves.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.long_curves(path)
