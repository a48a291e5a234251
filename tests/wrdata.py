import numpy as np


def write_table(path, names, columns):
    """Writes a file laid out as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15s}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + " \n")
    return str(path)
