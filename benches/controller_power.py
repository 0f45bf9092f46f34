"""Gate-level estimate of the scan controller's supply current over one scan period, for each of the power decks."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = [CELLS / "verilog" / "sg13g2_stdcell.v", CELLS / "verilog" / "sg13g2_udp.v"]
CLOCK_BUFFER = "sg13g2_buf_8"
TOP = "scan_ctrl"
SCOPE = "tb_controller_power/dut"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class EstimateError(Exception):
    """A step of the estimate failed or left a report that can't be read."""


# DECK SETTINGS
def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise EstimateError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_params(deck):
    values = {}
    for line in deck.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                values[name.lower()] = value
    return values


def read_settings(deck, whole, times):
    """Whole-number settings and host times from a deck's .param lines; the times must run in the order given."""
    values = deck_params(deck)
    settings = {}
    for name in whole + times:
        if name not in values:
            raise EstimateError(f"the power deck sets no {name}")
        settings[name] = spice_number(values[name])
    for name in whole:
        if settings[name] != int(settings[name]) or settings[name] < 0:
            raise EstimateError(f"{name} = {values[name]} is not a whole number")
        settings[name] = int(settings[name])
    order = [settings[name] for name in times]
    if order[0] < 0 or any(later <= earlier for earlier, later in zip(order, order[1:])):
        raise EstimateError("the power deck's host times are not in the order " + ", ".join(times))
    return settings


def scan_settings(deck):
    """HOLD, MODE, INVERT, reset and start times of the plain scan's deck."""
    return read_settings(deck, ("hold", "mode", "invert"), ("t_reset", "t_start"))


HOSTED_TIMES = ("t_reset", "t_hosted", "t_mode", "t_clk_stop", "t_clk_run", "t_wake")


def hosted_settings(deck):
    """HOLD and the host's times of the host-timed scan's deck."""
    return read_settings(deck, ("hold",), HOSTED_TIMES)


# OpenSTA charges the clock network at the clock's own frequency even where the VCD shows CLK stopped, so the
# gate-level host-timed run stops CLK for two periods only, and the rest of its hold counts as leakage like the
# rest of the period.
GATE_LEVEL_STOP = 20e-9


def scan_runs(plain, hosted):
    """Plusargs of the two gate-level runs, and the shift of each run's times against its deck's.

    The plain scan runs as its deck. The host-timed scan starts with MODE = 2 and INVERT = 0, moves them to 0 and
    1 before the START that wakes it, and comes GATE_LEVEL_STOP after CLK stops, so it runs earlier than its deck
    by the rest of the deck's stop."""
    shift = hosted["t_clk_run"] - hosted["t_clk_stop"] - GATE_LEVEL_STOP
    if shift < 0:
        raise EstimateError("the host-timed deck stops CLK for less than the gate-level run")
    runs = {"scan": (dict(plain), 0.0)}
    runs["hosted"] = ({"mode": 2, "invert": 0, "hold": hosted["hold"], "t_reset": hosted["t_reset"],
                       "t_start": hosted["t_hosted"], "mode_next": 0, "invert_next": 1, "t_mode": hosted["t_mode"],
                       "t_clk_stop": hosted["t_clk_stop"], "t_clk_run": hosted["t_clk_run"] - shift,
                       "t_wake": hosted["t_wake"] - shift}, shift)
    return runs


def clock_settings(rig):
    """Period and first rising edge of the rig's d_osc clock."""
    model = re.search(r"\.model\s+clock_source\s+d_osc(.*?)(?=\n[^+])", rig, re.S | re.I)
    if not model:
        raise EstimateError("the rig has no d_osc clock_source model")
    body = model.group(1)
    frequencies = re.search(r"freq_array\s*=\s*\[([^\]]*)\]", body)
    phase = re.search(r"init_phase\s*=\s*(\S+)", body)
    if not frequencies or not phase:
        raise EstimateError("the rig's clock has no freq_array or init_phase")
    rates = {spice_number(word) for word in frequencies.group(1).split()}
    if len(rates) != 1:
        raise EstimateError("the rig's clock frequency is not constant")
    period = 1 / rates.pop()
    # ngspice's d_osc starts high at an initial phase of 180 degrees and rises again one period later.
    first_rise = period * ((180 - spice_number(phase.group(1))) % 360) / 360
    return {"period": period, "first_rise": first_rise}


# LIBERTY
def groups(text):
    """(keyword, start, end) of every Liberty group, end just past its closing brace."""
    found, stack = [], []
    for match in re.finditer(r"(\w+)\s*\([^()]*\)\s*\{|\}", text):
        if match.group(0) == "}":
            if not stack:
                raise EstimateError("the Liberty closes a group it never opened")
            keyword, start = stack.pop()
            found.append((keyword, start, match.end(), len(stack)))
        else:
            stack.append((match.group(1), match.start()))
    if stack:
        raise EstimateError("the Liberty ends inside a group")
    return found


def drop_default_input_power(text):
    """The Liberty without the when-less internal_power groups of input pins that also have conditional ones.

    OpenSTA adds such a default group to the conditional groups at full weight, where Liberty means it
    for the states that no condition covers, so a flip-flop's clock pin is counted about twice."""
    found = groups(text)
    cuts = []
    for keyword, start, end, depth in found:
        if keyword != "pin":
            continue
        inner = [(s, e) for k, s, e, d in found if k == "internal_power" and start < s and e < end and d == depth + 1]
        body = text[start:end]
        for s, e in inner:
            body = body.replace(text[s:e], "")
        if not re.search(r"direction\s*:\s*\"?input\"?\s*;", body):
            continue
        conditional = [(s, e) for s, e in inner if re.search(r"\bwhen\s*:", text[s:e])]
        if conditional:
            cuts += [(s, e) for s, e in inner if (s, e) not in conditional]
    kept, last = [], 0
    for start, end in sorted(cuts):
        kept.append(text[last:start])
        last = end
    kept.append(text[last:])
    return "".join(kept), len(cuts)


def wire_load_for_area(text, area):
    """The wire-load model that the Liberty's default selection gives a block of this area (um2)."""
    name = re.search(r"default_wire_load_selection\s*:\s*\"?([\w.]+)\"?\s*;", text)
    if not name:
        raise EstimateError("the Liberty has no default wire-load selection")
    table = re.search(r"wire_load_selection\s*\(\s*\"?" + re.escape(name.group(1)) + r"\"?\s*\)\s*\{([^}]*)\}", text)
    if not table:
        raise EstimateError(f"the Liberty has no wire-load selection {name.group(1)}")
    rows = re.findall(r"wire_load_from_area\s*\(\s*([\d.e+-]+)\s*,\s*([\d.e+-]+)\s*,\s*\"?([\w.]+)\"?\s*\)", table.group(1))
    for low, high, model in rows:
        if float(low) <= area < float(high):
            return model
    raise EstimateError(f"no wire-load model covers an area of {area:.0f} um2")


# REPORTS
def synthesis_area(log):
    matches = re.findall(r"Chip area for (?:top )?module '\\?(\w+)':\s*([\d.]+(?:[eE][-+]?\d+)?)", log)
    areas = [float(area) for module, area in matches if module == TOP]
    if not areas:
        raise EstimateError("the synthesis log gives no area for the controller")
    return areas[-1]


def power_report(text):
    """Internal, switching, leakage and total power (W) from the Total line of OpenSTA's report_power."""
    lines = [line for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(lines) != 1:
        raise EstimateError(f"the power report has {len(lines)} Total lines, not one")
    words = lines[0].split()
    try:
        internal, switching, leakage, total = (float(word) for word in words[1:5])
    except ValueError:
        raise EstimateError(f"the power report's Total line can't be read: {lines[0]!r}") from None
    if min(internal, switching, leakage, total) < 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise EstimateError(f"the power report's Total line does not add up: {lines[0]!r}")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def vcd_span(text):
    """First and last time of a VCD (s): the stamp before $dumpvars and the last stamp of the file."""
    unit = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us)\s+\$end", text)
    if not unit:
        raise EstimateError("the VCD has no timescale")
    scale = int(unit.group(1)) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}[unit.group(2)]
    head = text.find("$dumpvars")
    stamps = [int(stamp) for stamp in re.findall(r"^#(\d+)\s*$", text[:head], re.M)] if head >= 0 else []
    last = re.findall(r"^#(\d+)\s*$", text[-200:], re.M)
    if not stamps or not last:
        raise EstimateError("the VCD has no time stamp before $dumpvars or at its end")
    return stamps[-1] * scale, int(last[-1]) * scale


def figure(text, name):
    values = re.findall(rf"^{name} = ([-+\d.e]+)$", text, re.M)
    if len(values) != 1:
        raise EstimateError(f"the gate-level scan printed {name} {len(values)} times")
    return float(values[0])


def average_current(power, window, period, vdd):
    """Average supply current (A) of one period: the window at its power, the rest of the period at leakage."""
    if not 0 < window <= period:
        raise EstimateError(f"a window of {window:.4g} s does not fit a period of {period:.4g} s")
    if vdd <= 0:
        raise EstimateError("the supply is not positive")
    energy = power["total"] * window + power["leakage"] * (period - window)
    return energy / (vdd * period)


# STEPS
def run(command, folder, log, environment=None):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    except FileNotFoundError:
        raise EstimateError(f"{command[0]} is not installed") from None
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise EstimateError(f"{command[0]} failed, see {folder / log}")
    return result.stdout


def synthesise(folder, rtl):
    script = f"""read_liberty -lib {LIBERTY}
read_slang {rtl}
hierarchy -check -top {TOP}
synth -flatten -top {TOP}
dfflibmap -liberty {LIBERTY}
abc -liberty {LIBERTY}
opt_clean -purge
setattr -set clkbuf_sink 1 =*/w:CLK
clkbufmap -buf {CLOCK_BUFFER} X:A w:clk
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
stat -liberty {LIBERTY}
write_verilog -noattr -noexpr netlist.v
"""
    (folder / "synth.ys").write_text(script)
    run(["yosys", "-q", "-l", "synth.log", "synth.ys"], folder, "synth.out")
    if not (folder / "netlist.v").is_file():
        raise EstimateError("synthesis wrote no netlist")
    return (folder / "synth.log").read_text()


def compile_bench(folder):
    sources = [ROOT / "benches" / "tb_controller_power.sv", folder / "netlist.v", *CELL_MODELS,
               ROOT / "rtl" / "macro_model.sv"]
    run(["iverilog", "-g2012", "-o", "scan.vvp", "-s", "tb_controller_power", *map(str, sources)], folder,
        "compile.log")


def simulate(folder, settings, clock, name):
    """One gate-level run, its VCD written to NAME.vcd from its START to 50 ns after DONE."""
    arguments = []
    for key, value in settings.items():
        arguments.append(f"+{key}={value * 1e9:.6f}" if key.startswith("t_") else f"+{key}={value}")
    arguments += [f"+period={clock['period'] * 1e9:.6f}", f"+first_rise={clock['first_rise'] * 1e9:.6f}",
                  f"+vcd={name}.vcd"]
    output = run(["vvp", "-n", "scan.vvp", *arguments], folder, f"{name}.log")
    errors = [line for line in output.splitlines() if line.startswith(("ERROR", "MODEL"))]
    if errors:
        raise EstimateError(f"the gate-level {name} run failed: " + "; ".join(errors))
    return output


def report(folder, wire_load, period, name):
    environment = dict(os.environ, CONTROLLER_LIBERTY="typical.lib", CONTROLLER_NETLIST="netlist.v",
                       CONTROLLER_VCD=f"{name}.vcd", CONTROLLER_SCOPE=SCOPE, CONTROLLER_WIRE_LOAD=wire_load,
                       CONTROLLER_PERIOD_NS=f"{period * 1e9:.6f}")
    command = ["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "benches" / "controller_power.tcl")]
    output = run(command, folder, f"{name}_power.log", environment)
    if re.search(r"^(Error|ERROR)", (folder / f"{name}_power.log").read_text(), re.M):
        raise EstimateError(f"sta failed, see {folder / f'{name}_power.log'}")
    if not re.search(r"^unannotated\s+0$", output, re.M):
        raise EstimateError(f"some pins have no activity from the VCD, see {folder / f'{name}_power.log'}")
    return output


DECKS = {"scan": ROOT / "benches" / "power_scan.sp", "hosted": ROOT / "benches" / "power_hosted.sp"}


def estimate(folder, vdd, period, rtl=ROOT / "rtl" / "scan_ctrl.sv", decks=DECKS,
             rig=ROOT / "benches" / "rig_macro.spice", hold=None):
    """Figures of the controller for the scans of the power decks, each repeated every `period` seconds.

    hold, where given, replaces the plain scan's HOLD, for estimates of longer internal holds."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (rtl, *decks.values(), rig, LIBERTY, *CELL_MODELS):
        if not Path(path).is_file():
            raise EstimateError(f"{path} is missing")
    plain = scan_settings(Path(decks["scan"]).read_text())
    if hold is not None:
        plain["hold"] = hold
    runs = scan_runs(plain, hosted_settings(Path(decks["hosted"]).read_text()))
    clock = clock_settings(Path(rig).read_text())

    liberty = LIBERTY.read_text()
    nominal = re.search(r"nom_voltage\s*:\s*([\d.]+)\s*;", liberty)
    if not nominal or abs(float(nominal.group(1)) - vdd) > 1e-3 * vdd:
        raise EstimateError(f"the typical Liberty is not characterised at {vdd} V")
    filtered, dropped = drop_default_input_power(liberty)
    if dropped == 0:
        raise EstimateError("the Liberty has no default input power groups to drop; recheck the filter")
    (folder / "typical.lib").write_text(filtered)

    area = synthesis_area(synthesise(folder, Path(rtl).resolve()))
    wire_load = wire_load_for_area(liberty, area)
    compile_bench(folder)
    flops = len(re.findall(r"^\s*sg13g2_(?:s?df\w+|dl\w+)\s", (folder / "netlist.v").read_text(), re.M))
    found = {"area_um2": area, "flops": flops, "wire_load": wire_load}

    for name, (run_settings, shift) in runs.items():
        output = simulate(folder, run_settings, clock, name)
        power = power_report(report(folder, wire_load, clock["period"], name))
        start, end = vcd_span((folder / f"{name}.vcd").read_text())
        window = figure(output, "t_window_ns") * 1e-9
        if abs(start - run_settings["t_start"]) > 1e-12 or abs(end - start - window) > 1e-12:
            raise EstimateError(f"the {name} VCD spans {start:.4g} to {end:.4g} s, not the scan window")
        found[name] = {"t_done": figure(output, "t_done_ns") * 1e-9 + shift, "window": window, "power": power,
                       "current": average_current(power, window, period, vdd)}
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "scan_ctrl.sv"))
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--period", type=float, default=100e-6)
    parser.add_argument("--hold", type=int, help="HOLD of the plain scan in place of its power deck's")
    arguments = parser.parse_args()
    try:
        values = estimate(arguments.folder, arguments.vdd, arguments.period, rtl=Path(arguments.rtl),
                          hold=arguments.hold)
    except EstimateError as error:
        print(f"ERROR controller power: {error}")
        return 1
    print(f"controller_flops = {values['flops']}")
    print(f"controller_area_um2 = {values['area_um2']:.1f}")
    for name in ("scan", "hosted"):
        run_values = values[name]
        power = run_values["power"]
        print(f"t_controller_done_{name}_ns = {run_values['t_done'] * 1e9:.2f}")
        print(f"p_controller_{name}_uw = {power['total'] * 1e6:.4g}")
        print(f"p_controller_leakage_{name}_nw = {power['leakage'] * 1e9:.4g}")
        print(f"e_controller_{name}_pj = {power['total'] * run_values['window'] * 1e12:.4g}")
        print(f"i_controller_{name}_ua = {run_values['current'] * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
