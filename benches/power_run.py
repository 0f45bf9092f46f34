"""Runs the two supply-current decks side by side on the corner's netlist, then prints the figures of power_post."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import controller_power  # noqa: E402
import power_post  # noqa: E402
import readout  # noqa: E402

ROOT = controller_power.ROOT
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)
FAILED = re.compile(r"(?mi)^.*(\berror\b|aborted|timestep too small).*$")


def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def expand(path, provided, seen=()):
    """A deck's text with its includes written in, and $ROOT made the project's folder.

    A file whose every subcircuit the netlist already holds is left out, because the netlist holds the corner's
    own view of those cells, the extracted array among them."""
    path = Path(path)
    if path in seen:
        raise readout.BenchError(f"{path} includes itself")
    if not path.is_file():
        raise readout.BenchError(f"{path} is missing")
    text = path.read_text().replace("$ROOT", str(ROOT))

    def inline(match):
        included = Path(match.group(1))
        body = included.read_text() if included.is_file() else ""
        names = subcircuits(body)
        if names and names <= provided:
            return f"* {included.name}: from the netlist"
        return expand(included, provided, seen + (path,))

    return INCLUDE.sub(inline, text)


def deck(name, path, header, netlist, provided):
    body = expand(path, provided).split("\n", 1)[1]
    return f"ketrad power {name}\n{header}\n.include {netlist}\n{body}"


def run_both(folder, decks):
    """Both decks at once, each in its own ngspice with one thread."""
    running = {}
    for name, text in decks.items():
        (folder / f"power_{name}.sp").write_text(text)
        log = (folder / f"power_{name}.log").open("w")
        running[name] = (subprocess.Popen(["ngspice", "-b", f"power_{name}.sp"], cwd=folder, stdout=log,
                                          stderr=subprocess.STDOUT), log)
    for name, (process, log) in running.items():
        code = process.wait()
        log.close()
        text = (folder / f"power_{name}.log").read_text()
        if code:
            raise readout.BenchError(f"ngspice exited with {code} on the {name} deck")
        failed = FAILED.search(text)
        if failed:
            raise readout.BenchError(f"{name} deck: {failed.group(0).strip()}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        if os.environ.get("SIGNOFF_PROCESS", "").lower() != "tt":
            raise readout.BenchError("the controller's estimate has only the typical Liberty, so it runs at tt alone")
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        provided = subcircuits(Path(netlist).read_text())
        vdd = float(os.environ["SIGNOFF_VDD"])
        decks = {name: deck(name, path, header, netlist, provided) for name, path in controller_power.DECKS.items()}
        run_both(folder, decks)
        values = power_post.evaluate(folder, vdd)
    except (readout.BenchError, controller_power.EstimateError, KeyError, ValueError, OSError) as error:
        print(f"ERROR power: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
