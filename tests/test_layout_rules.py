import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import rule_cases  # noqa: E402
import rules  # noqa: E402
from rule_cases import METAL1, METAL2, METAL3, TOPMETAL2  # noqa: E402


def run(path, capsys):
    code = rules.main([str(path)])
    text = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    return code, figures, text


# LU.B

def test_tie_at_19_um_passes(tmp_path, capsys):
    code, figures, _ = run(rule_cases.tie_at(tmp_path, 19), capsys)
    assert code == 0
    assert figures["lu_b_worst_um"] == pytest.approx(19, abs=0.01)
    assert figures["violations"] == 0


def test_tie_at_21_um_fails(tmp_path, capsys):
    code, figures, text = run(rule_cases.tie_at(tmp_path, 21), capsys)
    assert code == 1
    assert figures["lu_b_worst_um"] == pytest.approx(21, abs=0.01)
    assert "VIOLATION LU.b" in text


@pytest.mark.parametrize("first_far", [True, False])
def test_worst_area_is_found_in_either_order(tmp_path, capsys, first_far):
    code, figures, _ = run(rule_cases.two_areas(tmp_path, first_far), capsys)
    assert code == 0
    assert figures["lu_b_nplus_areas"] == 2
    assert figures["lu_b_worst_um"] == pytest.approx(19, abs=0.01)


def test_nplus_inside_a_well_needs_no_tie(tmp_path, capsys):
    code, _, text = run(rule_cases.inside_well(tmp_path), capsys)
    assert code == 0
    assert "no N+ area" in text


# SPACE BESIDE A WIDE LINE

@pytest.mark.parametrize("layer, width, rule", [(METAL1, 0.4, 0.22), (METAL2, 0.5, 0.24)])
def test_space_just_under_the_rule_fails(tmp_path, capsys, layer, width, rule):
    code, _, text = run(rule_cases.beside(tmp_path, layer, width, rule - 0.01, 2.0), capsys)
    assert code == 1
    assert f"space {rule - 0.01:.3f} um under {rule:g} um" in text


@pytest.mark.parametrize("layer, width, rule, key", [(METAL1, 0.4, 0.22, "metal1_wide0p3"), (METAL2, 0.5, 0.24, "metal2_wide0p39")])
def test_space_at_the_rule_passes(tmp_path, capsys, layer, width, rule, key):
    code, figures, _ = run(rule_cases.beside(tmp_path, layer, width, rule, 2.0), capsys)
    assert code == 0
    assert figures[f"{key}_space_um"] == pytest.approx(rule, abs=0.001)


def test_short_run_or_narrow_line_needs_no_wide_space(tmp_path, capsys):
    assert run(rule_cases.beside(tmp_path, METAL2, 0.5, 0.21, 0.9), capsys)[0] == 0
    assert run(rule_cases.beside(tmp_path, METAL2, 0.39, 0.21, 2.0), capsys)[0] == 0


def test_ten_micron_line(tmp_path, capsys):
    code, _, text = run(rule_cases.beside(tmp_path, METAL3, 10.5, 0.55, 12.0), capsys)
    assert code == 1
    assert "under 0.6 um beside a line wider than 10 um" in text
    assert run(rule_cases.beside(tmp_path, METAL3, 10.5, 0.6, 12.0), capsys)[0] == 0
    assert run(rule_cases.beside(tmp_path, METAL3, 10.5, 0.55, 9.0), capsys)[0] == 0


def test_topmetal2(tmp_path, capsys):
    code, _, text = run(rule_cases.beside(tmp_path, TOPMETAL2, 6.0, 4.9, 60.0, thin=2.0), capsys)
    assert code == 1
    assert "under 5 um beside a line wider than 5 um" in text


@pytest.mark.parametrize("near_first", [True, False])
def test_least_space_in_either_order(tmp_path, capsys, near_first):
    code, figures, text = run(rule_cases.two_gaps(tmp_path, near_first), capsys)
    assert code == 1
    assert figures["metal2_wide0p39_space_um"] == pytest.approx(0.22, abs=0.001)
    assert text.count("VIOLATION Metal2") == 2


# UNREADABLE INPUT

def test_missing_file_fails(tmp_path, capsys):
    code, figures, text = run(tmp_path / "none.gds", capsys)
    assert code == 2
    assert text.startswith("ERROR")
    assert not figures


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, figures, text = run(path, capsys)
    assert code == 2
    assert text.startswith("ERROR")
    assert not figures


def test_slanted_metal_fails(tmp_path, capsys):
    code, _, text = run(rule_cases.slanted(tmp_path), capsys)
    assert code == 2
    assert "not axis-parallel" in text
