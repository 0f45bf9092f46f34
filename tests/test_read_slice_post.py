import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import read_slice_post
import readout
from rawfile import write_raw

ROOT = Path(__file__).resolve().parent.parent
VDD, VREF, DRIVE = 1.2, 0.9, 0.3
FIRST, PERIOD, RISE, HIGH = 2e-9, 10e-9, 150e-12, 4.85e-9


def trial_table(first, second, trip, rise=0.4e-9, fall=0.25e-9, low_q=1):
    """One trial: two strobes, RBL - VREF at first and then second, and a comparator whose q holds low_q while the
    input is under trip and moves rise or fall after the strobe."""
    time = np.arange(0, 16.5e-9, 10e-12)
    phase = time - FIRST - PERIOD * np.floor((time - FIRST) / PERIOD)
    strobe = np.where(time < FIRST, 0.0, np.interp(phase, [0, RISE, RISE + HIGH, 2 * RISE + HIGH], [0, VDD, VDD, 0]))
    rbl = VREF + np.where(time < 7.1e-9, first, second)

    q = np.full(time.shape, 0.5 * VDD)
    held = None
    for number, difference in enumerate((first, second)):
        bit = low_q if difference < trip else 1 - low_q
        start = q[np.searchsorted(time, FIRST + number * PERIOD)]
        crossing = FIRST + number * PERIOD + RISE / 2 + (rise if bit else fall)
        if bit != held:
            ramp = np.clip((time - crossing) / 40e-12 + 0.5, 0, 1)
            q = np.where(time < FIRST + number * PERIOD, q, start + ramp * (bit * VDD - start))
            held = bit
    return {"time": time, "vdd": np.full(time.shape, VDD), "strobe": strobe, "q": q, "qb": VDD - q,
            "rbl": rbl, "vref": np.full(time.shape, VREF)}


def search(trip, halvings=10, **options):
    """The deck's trials: both overdrives, then halvings of -DRIVE..DRIVE after a first strobe with RBL low."""
    tables = [trial_table(-DRIVE, DRIVE, trip, **options), trial_table(DRIVE, -DRIVE, trip, **options)]
    low, high = -DRIVE, DRIVE
    for _ in range(halvings):
        middle = (low + high) / 2
        tables.append(trial_table(-DRIVE, middle, trip, **options))
        if middle < trip:
            low = middle
        else:
            high = middle
    return tables


@pytest.mark.parametrize("trip", [-0.023, 0.031, -0.0871])
def test_offset_is_the_trip_within_the_last_halving(trip):
    found = read_slice_post.figures(search(trip))
    assert found["offset_mv"] == pytest.approx(1e3 * trip, abs=0.6)


def test_either_polarity_of_q_reads_the_same_offset():
    assert read_slice_post.figures(search(0.011, low_q=0))["offset_mv"] == pytest.approx(11.0, abs=0.6)


@pytest.mark.parametrize("low_q", [0, 1])
def test_strobe_to_q_keeps_each_edge_apart(low_q):
    found = read_slice_post.figures(search(0.0, rise=0.4e-9, fall=0.25e-9, low_q=low_q))
    assert found["t_q_rise_ns"] == pytest.approx(0.4, abs=0.01)
    assert found["t_q_fall_ns"] == pytest.approx(0.25, abs=0.01)
    assert found["t_strobe_q_ns"] == pytest.approx(0.4, abs=0.01)
    found = read_slice_post.figures(search(0.0, rise=0.25e-9, fall=0.4e-9, low_q=low_q))
    assert found["t_q_rise_ns"] == pytest.approx(0.25, abs=0.01)
    assert found["t_strobe_q_ns"] == pytest.approx(0.4, abs=0.01)


def test_a_search_of_the_wrong_length_is_refused():
    with pytest.raises(readout.BenchError, match="11 trials"):
        read_slice_post.figures(search(0.01, halvings=9))


def test_a_bracket_wider_than_the_resolution_is_refused():
    tables = search(0.01)
    tables[-3:] = [trial_table(-DRIVE, -0.05, 0.01)] * 3
    with pytest.raises(readout.BenchError, match="only known between"):
        read_slice_post.figures(tables)


def test_decisions_that_overlap_are_refused():
    tables = search(0.01)
    tables[5] = trial_table(-DRIVE, 0.2, 0.25)
    with pytest.raises(readout.BenchError, match="kept its low decision"):
        read_slice_post.figures(tables)


def test_a_trip_outside_the_drive_is_refused():
    with pytest.raises(readout.BenchError, match="does not follow"):
        read_slice_post.figures(search(0.35))


def test_overdrives_of_the_wrong_sign_are_refused():
    tables = search(0.01)
    tables[0], tables[1] = tables[1], tables[0]
    with pytest.raises(readout.BenchError, match="both ways"):
        read_slice_post.figures(tables)


def test_a_halving_that_starts_above_vref_is_refused():
    tables = search(0.01)
    tables[4] = trial_table(DRIVE, 0.0, 0.01)
    with pytest.raises(readout.BenchError, match="trial 4 does not start"):
        read_slice_post.figures(tables)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "read_slice_post.py"), "read_slice"],
                          capture_output=True, text=True, env=environment)


def write_search(folder, tables):
    return [write_raw(folder / f"read_slice_{number}.raw", table) for number, table in enumerate(tables)]


def test_main_prints_the_figures(tmp_path):
    write_search(tmp_path, search(-0.023))
    done = run_post(tmp_path)
    assert done.returncode == 0
    lines = done.stdout.split("\n")
    offset = float(next(line for line in lines if line.startswith("offset_mv = ")).split("=")[1])
    assert offset == pytest.approx(-23.0, abs=0.6)
    assert "t_strobe_q_ns = 0.4" in lines


def test_main_refuses_a_missing_or_garbled_trial(tmp_path):
    files = write_search(tmp_path, search(-0.023))
    files[7].unlink()
    done = run_post(tmp_path)
    assert done.returncode == 1 and done.stdout.startswith("ERROR")
    files = write_search(tmp_path, search(-0.023))
    files[7].write_bytes(files[7].read_bytes()[:-100])
    done = run_post(tmp_path)
    assert done.returncode == 1 and done.stdout.startswith("ERROR")
    assert "offset_mv" not in done.stdout


def test_main_refuses_a_trial_without_rbl(tmp_path):
    tables = search(-0.023)
    del tables[3]["rbl"]
    write_search(tmp_path, tables)
    done = run_post(tmp_path)
    assert done.returncode == 1 and "no column rbl" in done.stdout
