#!/usr/bin/env python3
"""Sweep the PDK's own models into gm/ID, ft, gds and Cgg tables and a driver delay table."""

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": ("mos_tt", 1.2, 27.0),
    "ss_cold": ("mos_ss", 1.08, -40.0),
    "ff_hot": ("mos_ff", 1.32, 125.0),
    "sf_cold": ("mos_sf", 1.08, -40.0),
    "fs_hot": ("mos_fs", 1.32, 125.0),
}

LENGTHS_UM = [0.13, 0.18, 0.26, 0.5, 1.0, 2.0]
VDS_V = [0.1, 0.3, 0.6, 1.0]
WIDTH_UM = 5.0
VGS_STEP_V = 0.01
QUANTITIES = ["ids", "gm", "gds", "cgg", "vth"]
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

DRIVERS = ["inv_1", "inv_2", "inv_4", "inv_8", "buf_1", "buf_2", "buf_4", "buf_8", "buf_16"]
LOADS_FF = [5, 20, 50, 100, 200, 500]
EDGE_PS = 100
MAX_PARALLEL = 2


# PURE HELPERS

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    text = Path(path).read_text().split("\n")
    rows = [line.split() for line in text if line.strip()]
    if not rows:
        raise ValueError(f"{path}: empty")
    header = rows[0]
    if len(header) != len(names) + 1:
        raise ValueError(f"{path}: {len(header)} columns, expected {len(names) + 1}")
    try:
        data = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: not numeric ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise ValueError(f"{path}: ragged or too short")
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(names)}


def transit_frequency(gm, cgg):
    """ft = gm / (2 pi Cgg)."""
    gm = np.asarray(gm, dtype=float)
    cgg = np.asarray(cgg, dtype=float)
    if np.any(cgg <= 0):
        raise ValueError("Cgg must be positive")
    return gm / (2 * np.pi * cgg)


def density_at_gmid(target, ids, gm, width_um, floor_a_per_um=1e-9):
    """Current density ID/W (A/um) where gm/ID falls to target, on the strong-inversion side.

    Deep subthreshold points are dropped because their gm/ID is numerical noise. The
    last crossing of the target is taken and interpolated in log(ID).
    """
    ids = np.abs(np.asarray(ids, dtype=float))
    gm = np.abs(np.asarray(gm, dtype=float))
    if ids.shape != gm.shape or ids.ndim != 1 or ids.size < 3:
        raise ValueError("ids and gm must be equal 1-D arrays of three points or more")
    if width_um <= 0:
        raise ValueError("width must be positive")
    keep = ids > floor_a_per_um * width_um
    ids, gm = ids[keep], gm[keep]
    if ids.size < 2:
        return float("nan")
    gmid = gm / ids
    above = np.flatnonzero((gmid[:-1] >= target) & (gmid[1:] < target))
    if above.size == 0:
        return float("nan")
    k = above[-1]
    g0, g1 = gmid[k], gmid[k + 1]
    fraction = (g0 - target) / (g0 - g1)
    log_id = np.log(ids[k]) + fraction * (np.log(ids[k + 1]) - np.log(ids[k]))
    return float(np.exp(log_id) / width_um)


def crossing_time(time, wave, level, rising, after=0.0):
    """First time after 'after' that wave crosses level in the given direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be equal arrays")
    above = wave >= level
    edges = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        return float("nan")
    i = edges[0]
    return float(time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i]))


# DECKS

def lib_path(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / name
    if not path.exists():
        raise SystemExit(f"{path} not found")
    return path


def mos_vectors():
    names = []
    for device in DEVICES:
        for li in range(len(LENGTHS_UM)):
            for vi in range(len(VDS_V)):
                for q in QUANTITIES:
                    names.append((device, li, vi, q))
    return names


def vector_name(device, li, vi, quantity):
    return f"@n.x{device[0]}{li}_{vi}.n{DEVICES[device]}[{quantity}]"


def mos_deck(corner, out_file):
    lib, vdd, temp = CORNERS[corner]
    lines = [f"sizing sweep {corner}",
             f".lib {lib_path('libs.tech/ngspice/models/cornerMOSlv.lib')} {lib}",
             f".temp {temp}",
             "VG g 0 0"]
    for li, length in enumerate(LENGTHS_UM):
        for vi, vds in enumerate(VDS_V):
            # The PMOS source rides on the swept node so one sweep serves both types.
            lines.append(f"XN{li}_{vi} dn{li}_{vi} g 0 0 sg13_lv_nmos w={WIDTH_UM}u l={length}u ng=1")
            lines.append(f"VDN{li}_{vi} dn{li}_{vi} 0 {vds}")
            lines.append(f"XP{li}_{vi} dp{li}_{vi} 0 g g sg13_lv_pmos w={WIDTH_UM}u l={length}u ng=1")
            lines.append(f"VDP{li}_{vi} g dp{li}_{vi} {vds}")
    vectors = [vector_name(*v) for v in mos_vectors()]
    lines.append(".save " + " ".join(vectors))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc VG 0 {vdd} {VGS_STEP_V}"]
    for start in range(0, len(vectors), 40):
        chunk = " ".join(vectors[start:start + 40])
        lines.append(f"wrdata {out_file}.{start // 40} {chunk}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), (len(vectors) + 39) // 40


def delay_deck(corner, out_file):
    lib, vdd, temp = CORNERS[corner]
    period_ns = 20
    edge = EDGE_PS * 1e-12
    lines = [f"driver delay {corner}",
             f".lib {lib_path('libs.tech/ngspice/models/cornerMOSlv.lib')} {lib}",
             f".include {lib_path('libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice')}",
             f".temp {temp}",
             f"VDD vdd 0 {vdd}",
             f"VIN in 0 pulse(0 {vdd} 1n {edge} {edge} {period_ns / 2}n {period_ns}n)",
             ".options method=gear reltol=1e-4"]
    saves = ["v(in)"]
    for driver in DRIVERS:
        for load in LOADS_FF:
            node = f"o_{driver}_{load}"
            lines.append(f"X_{driver}_{load} {node} in vdd 0 sg13g2_{driver}")
            lines.append(f"C_{driver}_{load} {node} 0 {load}f")
            saves.append(f"v({node})")
    lines.append(".save " + " ".join(saves))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 2p {1 + period_ns}n",
              f"linearize {' '.join(saves)}",
              f"wrdata {out_file} {' '.join(saves)}",
              ".endc", ".end", ""]
    return "\n".join(lines), saves


def run_ngspice(folder, deck_name, deck_text):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(lib_path("libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    (folder / deck_name).write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / (deck_name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise RuntimeError(f"ngspice failed in {folder}/{deck_name}")


# SWEEPS

def sweep_mos(corner, out):
    folder = out / corner
    deck, parts = mos_deck(corner, "mos.dat")
    run_ngspice(folder, "mos.sp", deck)
    names = mos_vectors()
    columns = {}
    vgs = None
    for part in range(parts):
        chunk = names[part * 40:(part + 1) * 40]
        vgs, data = read_wrdata(folder / f"mos.dat.{part}", [vector_name(*v) for v in chunk])
        for key in chunk:
            columns[key] = data[vector_name(*key)]
    shape = (len(DEVICES), len(LENGTHS_UM), len(VDS_V), len(vgs))
    tables = {q: np.zeros(shape) for q in QUANTITIES}
    for (device, li, vi, q), values in columns.items():
        tables[q][list(DEVICES).index(device), li, vi] = values
    tables["ids"] = np.abs(tables["ids"])
    tables["gm"] = np.abs(tables["gm"])
    tables["vth"] = np.abs(tables["vth"])
    tables["ft"] = transit_frequency(tables["gm"], np.maximum(tables["cgg"], 1e-21))
    with np.errstate(divide="ignore", invalid="ignore"):
        tables["gmid"] = np.where(tables["ids"] > 0, tables["gm"] / tables["ids"], 0.0)
    np.savez(out / f"mos_{corner}.npz", vgs=vgs, length_um=LENGTHS_UM, vds=VDS_V,
             width_um=WIDTH_UM, devices=list(DEVICES), **tables)
    with open(out / f"mos_{corner}.csv", "w") as csv:
        csv.write("device,l_um,vds_v,vgs_v,id_a,gm_s,gds_s,cgg_f,vth_v,gmid_per_v,ft_hz\n")
        for di, device in enumerate(DEVICES):
            for li, length in enumerate(LENGTHS_UM):
                for vi, vds in enumerate(VDS_V):
                    for k, v in enumerate(vgs):
                        row = [tables[q][di, li, vi, k] for q in ("ids", "gm", "gds", "cgg", "vth", "gmid", "ft")]
                        csv.write(f"{device},{length},{vds},{v:.3f}," + ",".join(f"{x:.5g}" for x in row) + "\n")
    return vgs, tables


def sweep_delay(corner, out):
    folder = out / corner
    deck, saves = delay_deck(corner, "delay.dat")
    run_ngspice(folder, "delay.sp", deck)
    time, waves = read_wrdata(folder / "delay.dat", saves)
    vdd = CORNERS[corner][1]
    half = vdd / 2
    t_rise_in = crossing_time(time, waves["v(in)"], half, True)
    t_fall_in = crossing_time(time, waves["v(in)"], half, False)
    rows = []
    for driver in DRIVERS:
        inverting = driver.startswith("inv")
        for load in LOADS_FF:
            wave = waves[f"v(o_{driver}_{load})"]
            out_after_rise = crossing_time(time, wave, half, not inverting, t_rise_in)
            out_after_fall = crossing_time(time, wave, half, inverting, t_fall_in)
            tpd_in_rise = out_after_rise - t_rise_in
            tpd_in_fall = out_after_fall - t_fall_in
            rise_start = crossing_time(time, wave, 0.2 * vdd, True, t_rise_in if not inverting else t_fall_in)
            rise_end = crossing_time(time, wave, 0.8 * vdd, True, rise_start)
            fall_start = crossing_time(time, wave, 0.8 * vdd, False, t_fall_in if not inverting else t_rise_in)
            fall_end = crossing_time(time, wave, 0.2 * vdd, False, fall_start)
            rows.append((driver, load, tpd_in_rise * 1e12, tpd_in_fall * 1e12,
                         (rise_end - rise_start) * 1e12, (fall_end - fall_start) * 1e12))
    broken = [f"{row[0]} {row[1]} fF" for row in rows if not all(np.isfinite(row[2:]))]
    if broken:
        raise RuntimeError(f"{corner}: no output edge from " + ", ".join(broken))
    with open(out / f"delay_{corner}.csv", "w") as csv:
        csv.write("driver,load_ff,tpd_in_rise_ps,tpd_in_fall_ps,t_rise_20_80_ps,t_fall_80_20_ps\n")
        for row in rows:
            csv.write(f"{row[0]},{row[1]}," + ",".join(f"{x:.1f}" for x in row[2:]) + "\n")
    return rows


# SUMMARY

def summary(corner, vgs, tables, delays, vds_index=2, targets=(5, 10, 15, 20)):
    lines = [f"corner {corner}, VDS {VDS_V[vds_index]} V, W {WIDTH_UM} um"]
    for di, device in enumerate(DEVICES):
        lines.append(f"{device}: ID/W in uA/um (ft in GHz) at gm/ID")
        lines.append("  L um  " + "".join(f"{'gm/ID ' + str(t):>20}" for t in targets))
        for li, length in enumerate(LENGTHS_UM):
            ids = tables["ids"][di, li, vds_index]
            gm = tables["gm"][di, li, vds_index]
            cells = []
            for t in targets:
                density = density_at_gmid(t, ids, gm, WIDTH_UM)
                if np.isfinite(density):
                    k = int(np.argmin(np.abs(np.log(np.maximum(ids, 1e-30)) - np.log(density * WIDTH_UM))))
                    cells.append(f"{density * 1e6:9.3f} ({tables['ft'][di, li, vds_index, k] / 1e9:6.2f})")
                else:
                    cells.append(f"{'-':>18}")
            lines.append(f"  {length:5.2f} " + "".join(f"{c:>20}" for c in cells))
    lines.append("driver delay, ps (input rise, input fall)")
    lines.append("  driver  " + "".join(f"{str(c) + ' fF':>14}" for c in LOADS_FF))
    for driver in DRIVERS:
        picked = [r for r in delays if r[0] == driver]
        lines.append(f"  {driver:7} " + "".join(f"{r[2]:6.0f} {r[3]:6.0f} " for r in picked))
    return "\n".join(lines)


def run_corner(corner, out):
    vgs, tables = sweep_mos(corner, out)
    delays = sweep_delay(corner, out)
    return summary(corner, vgs, tables, delays)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=list(CORNERS),
                        help="corner to sweep, repeatable (default all)")
    parser.add_argument("--out", default="build/tables", help="output folder")
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=min(MAX_PARALLEL, len(corners))) as pool:
        results = list(pool.map(lambda c: run_corner(c, out), corners))
    text = "\n\n".join(results)
    (out / "summary.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
