"""Read-path offset of one mismatch sample: its storage-node trip less the trip of the same corner without mismatch."""
import os
import re
import subprocess
import sys
from pathlib import Path

DECK = Path(__file__).resolve().parent / "offset.sp"
FIGURE = re.compile(r"^\s*(trip_mv|t_strobe_q_ns|i_load_ua)\s*=\s*(\S+)\s*$", re.M)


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


def simulate(folder, name, header, netlist):
    body = DECK.read_text().split("\n", 1)[1]
    deck = folder / f"{name}.sp"
    deck.write_text(f"offset {name}\n{header}\n.include {netlist}\n{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise OffsetError(f"ngspice exited with {done.returncode} on {name}")
    return figures(done.stdout)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        sample = simulate(folder, "sample", header, netlist)
        nominal = simulate(folder, "nominal", nominal_header(header), netlist)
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
