# ---------------------------------------------------------------------------
# raw.py   ngspice raw file reader
# ---------------------------------------------------------------------------

import logging
import pathlib

import numpy as np
from spicelib import RawRead


class RawError(Exception):
    """A raw file is missing, damaged or lacks a vector."""


def _aliases(name):
    # ngspice names a source current vdd#branch in some versions, i(vdd) in others
    names = [name]
    if name.endswith("#branch"):
        names.append(f"i({name[:-len('#branch')]})")
    elif name.startswith("i(") and name.endswith(")"):
        names.append(f"{name[2:-1]}#branch")
    return names


def read_raw(path, vectors=()):
    """Read a raw file into a dict of numpy arrays keyed by lowercase name.

    Every name in vectors must be present, otherwise RawError is raised.
    Frequency and time are returned real, the rest as stored (complex for
    AC and SP plots).
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise RawError(f"{path.name}: file not found in {path.parent}")
    if path.stat().st_size == 0:
        raise RawError(f"{path.name}: file is empty")

    # spicelib reports damage through logging as well as by raising
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
    except Exception as error:
        message = " ".join(str(error).split())
        raise RawError(f"{path.name}: unreadable ({message})") from error

    try:
        expected = int(raw.get_raw_property("No. Points"))
    except (KeyError, TypeError, ValueError) as error:
        raise RawError(f"{path.name}: no point count in header") from error
    if expected < 1:
        raise RawError(f"{path.name}: header holds no points")

    data = {}
    for name in raw.get_trace_names():
        try:
            wave = np.asarray(raw.get_trace(name).get_wave(0))
        except Exception as error:
            message = " ".join(str(error).split())
            raise RawError(f"{path.name}: vector {name} unreadable ({message})") from error
        if wave.shape != (expected,):
            raise RawError(
                f"{path.name}: vector {name} has {wave.size} points, header says {expected}"
            )
        key = name.lower()
        if key in ("frequency", "time"):
            wave = np.real(wave).astype(float)
        for alias in _aliases(key):
            data.setdefault(alias, wave)

    missing = [name for name in vectors if name.lower() not in data]
    if missing:
        raise RawError(f"{path.name}: vector {', '.join(missing)} missing")
    return data
