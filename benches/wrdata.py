"""Reader for the tables that ngspice's wrdata writes, shared by the post scripts."""

import os

import numpy as np


class BenchError(Exception):
    pass


def load_table(path):
    """A table of numbers, every row of one length; a missing or garbled file, or a value that is
    not a number, raises BenchError."""
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from error
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds a value that is not a number")
    return table


def read_wrdata(path, names, least_rows=1):
    """Named value columns of a wrdata file (one time and one value column per vector).

    The first time column is returned as "time".  A missing, garbled or short
    file raises BenchError.
    """
    table = load_table(path)
    if table.shape[1] != 2 * len(names):
        raise BenchError(f"{path} has {table.shape[1]} columns, not {2 * len(names)}")
    if table.shape[0] < least_rows:
        raise BenchError(f"{path} has only {table.shape[0]} rows")
    columns = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
    columns["time"] = table[:, 0]
    return columns
