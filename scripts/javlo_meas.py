"""Waveform measurements shared by the Javlo benches' scripts (numpy only).

Waveforms come from ngspice's `wrdata`, which writes each vector as a (time, value) column pair.
"""
import os
import math

import numpy as np


def supply():
    """The corner's supply voltage, as signoff sets it for a run (SIGNOFF_VDD)."""
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise SystemExit("SIGNOFF_VDD is not set: run through signoff")
    return float(value)


def read_wrdata(path):
    """Return (time, [vector, ...]) from a wrdata file whose vectors share one time axis."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[1] % 2:
        raise ValueError(f"{path}: expected (time, value) column pairs, got {data.shape[1]} columns")
    time = data[:, 0]
    return time, [data[:, k + 1] for k in range(0, data.shape[1], 2)]


def crossings(time, wave, level):
    """Times of the rising and the falling crossings of level, linearly interpolated."""
    above = wave > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    rises, falls = [], []
    for i in change:
        t0, t1, v0, v1 = time[i], time[i + 1], wave[i], wave[i + 1]
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        (rises if v1 > v0 else falls).append(t)
    return np.array(rises), np.array(falls)


def tot(time, disc, level):
    """Time over threshold of the first discriminator pulse: first rise to the next fall (s), or None."""
    rises, falls = crossings(time, disc, level)
    if rises.size == 0:
        return None
    after = falls[falls > rises[0]]
    if after.size == 0:
        return math.inf  # still high at the end of the run
    return float(after[0] - rises[0])


def charge_of(name):
    """The charge in fC from a file name such as tot_0.25f (ngspice's wrdata adds no extension here)."""
    stem = os.path.basename(name).split("_", 1)[1]
    if not stem.endswith("f"):
        raise ValueError(f"{name}: charge without its unit 'f'")
    return float(stem[:-1])
