"""Tables that the benches write with ngspice's wrdata (wr_singlescale, wr_vecnames)."""
import os

import numpy as np


class DataError(Exception):
    pass


def read_table(path):
    """Lower-case column names and the values, one row a time point."""
    if not os.path.exists(path):
        raise DataError(f"{path} is missing")
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise DataError(f"{path}: unreadable row ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise DataError(f"{path}: {data.shape[0]} rows of {data.shape[1]} values against {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: values that are not numbers")
    return names, data
