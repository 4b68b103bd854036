import math
import os
import warnings

import numpy as np
import skrf

from ..waves import MeasureError


def read_s2p(path, points):
    """Frequencies and S-parameters (n, 2, 2) of a two-port Touchstone file of exactly points rows."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such Touchstone file")
    rows = data_rows(path)
    if rows != points:
        raise MeasureError(f"{path}: {rows} data rows, expected {points}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(path)
    except Exception as err:
        raise MeasureError(f"{path}: not a readable Touchstone file ({type(err).__name__}: {err})") from None
    f, s = network.f, network.s
    if s.shape != (points, 2, 2):
        raise MeasureError(f"{path}: S-parameters of shape {s.shape}, expected ({points}, 2, 2)")
    if not np.all(np.isfinite(s)) or not np.all(np.diff(f) > 0):
        raise MeasureError(f"{path}: non-finite values or frequencies out of order")
    if not np.allclose(network.z0, 50.0):
        raise MeasureError(f"{path}: reference impedance is not 50 ohm")
    return f, s


def data_rows(path):
    """Count of data rows with nine numbers each; any other non-comment line is an error."""
    rows = 0
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("!", 1)[0].strip()
            if not text or text.startswith("#"):
                continue
            try:
                values = [float(v) for v in text.split()]
            except ValueError:
                raise MeasureError(f"{path} line {number}: not a number row") from None
            if len(values) != 9 or not all(math.isfinite(v) for v in values):
                raise MeasureError(f"{path} line {number}: {len(values)} values, a two-port row has 9")
            rows += 1
    return rows
