"""Readers for ngspice wrdata files (wr_singlescale, wr_vecnames)."""

import numpy as np


class WaveError(Exception):
    pass


def read_wrdata(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or not rows:
        raise WaveError(f"{path}: no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite value")

    # complex vectors come as two columns of the same name
    waves = {header[0].lower(): data[:, 0]}
    column = 1
    while column < len(header):
        name = header[column].lower()
        if column + 1 < len(header) and header[column + 1].lower() == name:
            waves[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            waves[name] = data[:, column]
            column += 1
    return waves


def need(waves, name, path=""):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveError(f"{path}: no vector {name}") from None


def print_figures(figures):
    """Figures as 'name = number' lines, as signoff reads them."""
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
