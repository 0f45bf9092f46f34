"""Read-path offset of one mismatch sample: its storage-node trip less the trip of the same corner without mismatch.

Each trip takes two staircases of the offset deck: a coarse one over the whole range of written levels, then a fine
one that starts a step and a half of the coarse staircase under the level at which the coarse one first read '1'.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

DECK = Path(__file__).resolve().parent / "offset.sp"
FIGURE = re.compile(r"^\s*(trip_mv|wbl_trip_mv|t_strobe_q_ns|i_load_ua)\s*=\s*(\S+)\s*$", re.M)

# Written levels in volts. The coarse staircase runs from 0.49 to 1.05 V, over every trip seen at the corners and
# crossings (written 0.6 to 0.85 V) with 0.2 V to spare, on the same 20 mV grid as the earlier 0.45 to 1.31 V one,
# so the fine staircase reads the same levels. The fine one spans 40 mV around the coarse trip.
COARSE = {"v0": 0.49, "dv": 0.02, "nstep": 28}
FINE_DV = 0.002
FINE_STEPS = 20


class OffsetError(Exception):
    pass


def nominal_header(header):
    """The same corner's header with every mismatch section swapped for its plain one."""
    lines = header.split("\n")
    swapped = [re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", line) for line in lines]
    return "\n".join(swapped)


def figures(log):
    """The figures that one run of the offset deck printed; an ERROR line or a missing trip fails."""
    if re.search(r"(?m)^\s*ERROR", log):
        raise OffsetError(next(line for line in log.split("\n") if line.strip().startswith("ERROR")).strip())
    found = {name: float(value) for name, value in FIGURE.findall(log)}
    if "trip_mv" not in found:
        raise OffsetError("the run printed no trip_mv")
    return found


def fine_levels(wbl_trip_mv, coarse=COARSE):
    """The fine staircase: from 1.5 coarse steps under the coarse trip's written level, FINE_STEPS steps of FINE_DV."""
    start = wbl_trip_mv / 1e3 - 1.5 * coarse["dv"]
    return {"v0": round(start, 6), "dv": FINE_DV, "nstep": FINE_STEPS}


def staircase(body, levels):
    """The deck's body with the staircase parameters set; a deck without one of them fails."""
    for name, value in levels.items():
        body, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value:g}", body)
        if count != 1:
            raise OffsetError(f"the offset deck has no single .param {name}")
    return body


def simulate(folder, name, header, netlist, levels):
    body = staircase(DECK.read_text().split("\n", 1)[1], levels)
    deck = folder / f"{name}.sp"
    deck.write_text(f"offset {name}\n{header}\n.include {netlist}\n{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise OffsetError(f"ngspice exited with {done.returncode} on {name}")
    return figures(done.stdout)


def trip(folder, name, header, netlist):
    """The fine staircase's figures, placed by a coarse run of the same header."""
    coarse = simulate(folder, f"{name}_coarse", header, netlist, COARSE)
    if "wbl_trip_mv" not in coarse:
        raise OffsetError(f"the coarse run of {name} printed no wbl_trip_mv")
    return simulate(folder, name, header, netlist, fine_levels(coarse["wbl_trip_mv"]))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        sample = trip(folder, "sample", header, netlist)
        nominal = trip(folder, "nominal", nominal_header(header), netlist)
    except (KeyError, OSError, OffsetError) as error:
        print(f"ERROR offset: {error}")
        return 1
    print(f"trip_mv = {sample['trip_mv'] - nominal['trip_mv']:.4g}")
    print(f"trip_sample_mv = {sample['trip_mv']:.5g}")
    print(f"trip_nominal_mv = {nominal['trip_mv']:.5g}")
    for name in ("t_strobe_q_ns", "i_load_ua"):
        if name in sample:
            print(f"{name} = {sample[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
