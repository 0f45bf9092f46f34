import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import sizing_tables as tables  # noqa: E402


# TRANSIT FREQUENCY

def test_ft_known_answer():
    assert tables.transit_frequency(2 * math.pi * 1e-5, 1e-14) == pytest.approx(1e9, rel=1e-9)


def test_ft_rejects_bad_cgg():
    with pytest.raises(ValueError):
        tables.transit_frequency([1e-5, 1e-5], [1e-14, 0.0])


# CURRENT DENSITY AT GM/ID

def square_law(k=1e-4, vt=0.3):
    vgs = np.arange(0.0, 1.2, 0.005)
    overdrive = np.maximum(vgs - vt, 0.0)
    return k * overdrive**2, 2 * k * overdrive


def test_density_square_law():
    ids, gm = square_law()
    # gm/ID = 2/Vov, so gm/ID 10 sits at Vov 0.2 V, ID = 1e-4 * 0.04 over 2 um
    assert tables.density_at_gmid(10, ids, gm, 2.0) == pytest.approx(2e-6, rel=0.02)
    assert tables.density_at_gmid(5, ids, gm, 2.0) == pytest.approx(8e-6, rel=0.02)


def test_density_scales_with_width():
    ids, gm = square_law()
    narrow = tables.density_at_gmid(10, ids, gm, 1.0)
    wide = tables.density_at_gmid(10, ids, gm, 4.0)
    assert narrow == pytest.approx(4 * wide, rel=1e-9)


def test_density_ignores_subthreshold_noise():
    ids, gm = square_law()
    ids = ids + 1e-15
    gm = gm.copy()
    gm[:5] = [1e-14, 1e-16, 1e-14, 1e-16, 1e-14]
    assert tables.density_at_gmid(10, ids, gm, 2.0) == pytest.approx(2e-6, rel=0.02)


def test_density_out_of_range_is_nan():
    ids, gm = square_law()
    assert math.isnan(tables.density_at_gmid(1, ids, gm, 2.0))


def test_density_rejects_bad_input():
    ids, gm = square_law()
    with pytest.raises(ValueError):
        tables.density_at_gmid(10, ids, gm[:-1], 2.0)
    with pytest.raises(ValueError):
        tables.density_at_gmid(10, ids, gm, 0.0)


# CROSSING TIME

def test_crossing_rising_and_falling():
    time = np.linspace(0, 4e-9, 401)
    wave = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 0, 1.2, 1.2, 0])
    assert tables.crossing_time(time, wave, 0.6, True) == pytest.approx(1.5e-9, abs=1e-12)
    assert tables.crossing_time(time, wave, 0.6, False) == pytest.approx(3.5e-9, abs=1e-12)
    assert math.isnan(tables.crossing_time(time, wave, 0.6, True, after=2e-9))


def test_crossing_rejects_ragged_input():
    with pytest.raises(ValueError):
        tables.crossing_time([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, True)


# WRDATA READER

def test_read_wrdata(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep a b\n 0.0 1.0 2.0\n 0.1 3.0 4.0\n 0.2 5.0 6.0\n")
    scale, data = tables.read_wrdata(path, ["a", "b"])
    assert scale.tolist() == [0.0, 0.1, 0.2]
    assert data["b"].tolist() == [2.0, 4.0, 6.0]


@pytest.mark.parametrize("text", [
    "",
    " v-sweep a b\n 0.0 1.0\n 0.1 3.0\n",
    " v-sweep a b\n 0.0 1.0 x\n 0.1 3.0 4.0\n",
    " v-sweep a\n 0.0 1.0\n 0.1 3.0\n",
])
def test_read_wrdata_rejects_garbled(tmp_path, text):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        tables.read_wrdata(path, ["a", "b"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.read_wrdata(tmp_path / "none.dat", ["a"])
