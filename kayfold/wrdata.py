"""Tables that ngspice's wrdata writes with wr_vecnames set."""

import numpy as np


def read_table(path, error):
    """Header words and a float array of the rows; any fault raises `error`."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as fault:
        raise error(f"can't read {path}: {fault.strerror}") from None
    if len(lines) < 2:
        raise error(f"{path} holds no data rows")
    header = lines[0]
    if any(len(line) != len(header) for line in lines[1:]):
        raise error(f"{path} has rows of another width than its header")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise error(f"{path} holds a line that is not numbers") from None
    if not np.all(np.isfinite(data)):
        raise error(f"{path} holds a NaN or an infinity")
    return header, data
