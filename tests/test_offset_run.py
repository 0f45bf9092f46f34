import pytest

import offset_run

HEADER = """* run at tt
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.lib /kit/cornerDIO.lib dio_tt
.option seed=4
"""


def test_nominal_header_drops_only_mismatch_sections():
    plain = offset_run.nominal_header(HEADER)
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in plain
    assert ".lib /kit/cornerRES.lib res_typ\n" in plain
    assert "_mismatch" not in plain and ".lib /kit/cornerDIO.lib dio_tt" in plain and "seed=4" in plain


def test_figures_read_the_deck_lines():
    log = "noise\ntrip_mv = 812.5\nt_strobe_q_ns = 0.35\ni_load_ua = 4.8\n"
    assert offset_run.figures(log) == {"trip_mv": 812.5, "t_strobe_q_ns": 0.35, "i_load_ua": 4.8}


@pytest.mark.parametrize("log", ["", "trip_mv = \n", "ERROR no read of the staircase reads 1\ntrip_mv = 800\n",
                                 "trip_ms = 800\n"])
def test_figures_refuse_a_broken_run(log):
    with pytest.raises((offset_run.OffsetError, ValueError)):
        offset_run.figures(log)


def test_offset_is_sample_less_nominal(tmp_path, monkeypatch, capsys):
    trips = {"sample": 830.0, "nominal": 812.0}
    monkeypatch.setattr(offset_run, "simulate", lambda folder, name, header, netlist: {"trip_mv": trips[name]})
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert offset_run.main() == 0
    assert "trip_mv = 18" in capsys.readouterr().out


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert offset_run.main() == 1
    assert capsys.readouterr().out.startswith("ERROR")
