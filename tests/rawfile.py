"""Writes small binary rawfiles in ngspice's layout, for the measurement tests."""
import numpy as np


def write_raw(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        label = name if name == "time" or name.startswith("i(") else f"v({name})"
        lines.append(f"\t{index}\t{label}\t{kind}")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())
    return path
