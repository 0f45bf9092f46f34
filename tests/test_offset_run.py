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


@pytest.mark.parametrize("sample, nominal, printed", [(830.0, 812.0, "trip_mv = 18\n"),
                                                     (790.0, 812.0, "trip_mv = -22\n")])
def test_offset_is_sample_less_nominal(tmp_path, monkeypatch, capsys, sample, nominal, printed):
    trips = {"sample": sample, "nominal": nominal}
    monkeypatch.setattr(offset_run, "trip", lambda folder, name, header, netlist: {"trip_mv": trips[name]})
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert offset_run.main() == 0
    assert printed in capsys.readouterr().out


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert offset_run.main() == 1
    assert capsys.readouterr().out.startswith("ERROR")


def test_fine_staircase_starts_under_the_coarse_trip():
    levels = offset_run.fine_levels(710.0, {"v0": 0.45, "dv": 0.02, "nstep": 44})
    assert levels == {"v0": 0.68, "dv": 0.002, "nstep": 20}
    # The fine staircase spans the coarse step that read '0' and the one that read '1'.
    assert levels["v0"] < 0.69 < 0.71 < levels["v0"] + levels["dv"] * levels["nstep"]


def test_fine_staircase_follows_the_coarse_step():
    assert offset_run.fine_levels(800.0, {"v0": 0.5, "dv": 0.04, "nstep": 20})["v0"] == pytest.approx(0.74)


def test_trip_places_the_fine_run_by_the_coarse_one(tmp_path, monkeypatch):
    runs = []

    def fake(folder, name, header, netlist, levels):
        runs.append((name, levels))
        return {"trip_mv": 735.0, "wbl_trip_mv": 710.0}

    monkeypatch.setattr(offset_run, "simulate", fake)
    assert offset_run.trip(tmp_path, "sample", "", "cells.spice")["trip_mv"] == 735.0
    assert [name for name, _ in runs] == ["sample_coarse", "sample"]
    assert runs[0][1] == offset_run.COARSE and runs[1][1]["v0"] == pytest.approx(0.68)


def test_trip_refuses_a_coarse_run_without_its_level(tmp_path, monkeypatch):
    monkeypatch.setattr(offset_run, "simulate", lambda folder, name, header, netlist, levels: {"trip_mv": 735.0})
    with pytest.raises(offset_run.OffsetError):
        offset_run.trip(tmp_path, "sample", "", "cells.spice")


def test_staircase_sets_each_parameter_once():
    body = ".param t0=10n\n.param v0=0.5\n.param dv=4m\n.param nstep=200\n.csparam nstep={nstep}\n"
    out = offset_run.staircase(body, {"v0": 0.68, "dv": 0.002, "nstep": 20})
    assert ".param v0=0.68\n" in out and ".param dv=0.002\n" in out and ".param nstep=20\n" in out
    assert ".param t0=10n" in out and ".csparam nstep={nstep}" in out


def test_staircase_refuses_a_deck_without_the_parameter():
    with pytest.raises(offset_run.OffsetError):
        offset_run.staircase(".param t0=10n\n.param dv=4m\n", {"v0": 0.68})


def test_the_deck_carries_the_staircase_parameters():
    text = offset_run.DECK.read_text()
    offset_run.staircase(text, offset_run.COARSE)

