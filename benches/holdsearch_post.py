"""Hold found by the controller's search, from its result pins once DONE rises."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readout  # noqa: E402

CYCLE = 10e-9


def figures(table, vdd):
    done = readout.rising_edges(table["time"], readout.column(table, "done"), vdd / 2)
    if not done:
        raise readout.BenchError("DONE never rose: the search did not end within the run")
    at = done[0] + 2e-9
    found = readout.word(table, "hold_found", 16, at, vdd)
    return {"t_hold_ns": found * CYCLE * 1e9, "hold_found_cycles": found,
            "fail_first": readout.flag(table, "fail_first", at, vdd),
            "ceiling": readout.flag(table, "ceiling", at, vdd), "t_search_us": done[0] * 1e6}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(readout.load(folder / "holdsearch.raw"), float(os.environ["SIGNOFF_VDD"]))
    except (readout.BenchError, KeyError) as error:
        print(f"ERROR holdsearch: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
