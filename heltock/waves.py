import os
import sys

import numpy as np


class MeasureError(RuntimeError):
    pass


# WAVEFORM FILES
def read_wrdata(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            body = handle.readlines()
        if not header or not body:
            raise MeasureError(f"{path} is empty")
        data = np.loadtxt(body, ndmin=2)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not a row of numbers") from error
    if data.shape[1] != len(header):
        raise MeasureError(f"{path} has {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {name.lower(): data[:, k] for k, name in enumerate(header)}
    missing = [n for n in [scale, *names] if n.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    axis = columns[scale]
    if np.any(np.diff(axis) < 0):
        raise MeasureError(f"{path} has {scale} running backwards")
    return axis, {name: columns[name.lower()] for name in names}


# CROSSINGS
def rising_crossings(time, value, level=0.0):
    """Interpolated times where value rises through level."""
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = value[index] - level, value[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * (-v0) / (v1 - v0)


def frequency(time, value, start, stop, least=3):
    """Mean frequency from rising zero crossings inside [start, stop]."""
    edges = rising_crossings(time, value)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < least:
        raise MeasureError(
            f"{len(edges)} rising crossings between {start:.3e} and {stop:.3e} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def centred_mean(time, value, width):
    """Mean of value over the width centred on every sample, from the
    cumulative area, so the grid need not be uniform; cut short at the ends."""
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    early = np.maximum(time - width / 2, time[0])
    late = np.minimum(time + width / 2, time[-1])
    span = late - early
    mean = value.astype(float)
    some = span > 0
    mean[some] = (np.interp(late[some], time, area) - np.interp(early[some], time, area)) / span[some]
    return mean


# DIGITAL WORDS
def words_at_valid(time, bits, valid, threshold=0.5):
    """Signed words read at the middle of every valid pulse.

    bits holds the word's bits from the most significant down.
    """
    high = valid > threshold
    starts = np.nonzero(~high[:-1] & high[1:])[0] + 1
    ends = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    words = []
    for first in starts:
        later = ends[ends > first]
        if len(later) == 0:
            break
        middle = (first + later[0]) // 2
        value = 0
        for bit in bits:
            value = 2 * value + int(bit[middle] > threshold)
        if value >= 1 << (len(bits) - 1):
            value -= 1 << len(bits)
        words.append((time[middle], value))
    return words


SCALE = {"p": 1e-12, "n": 1e-9, "u": 1e-6}


def parse_time(text):
    """'250n' or '2.5e-7' as seconds."""
    try:
        return float(text[:-1]) * SCALE[text[-1]] if text[-1:] in SCALE else float(text)
    except (ValueError, IndexError) as error:
        raise MeasureError(f"{text!r} is not a time") from error


def parse_window(text):
    """'250n:450n' as seconds."""
    try:
        start, stop = (parse_time(x) for x in text.split(":"))
    except (MeasureError, ValueError) as error:
        raise MeasureError(f"window {text!r} is not START:STOP") from error
    if not stop > start:
        raise MeasureError(f"window {text!r} is empty")
    return start, stop


def run_post(bench, measure, names, argv, whole_folder=False):
    """Shared main of the post scripts: figures from SIGNOFF_DIR/BENCH.txt,
    or from the folder itself where the bench writes several files."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder if whole_folder else os.path.join(folder, f"{bench}.txt"), *argv)
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name in names or figures:
        print(f"{name} = {figures[name]:.6g}")
    return 0
