import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, time, **columns):
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")
    return path


def tone(time, hertz, start=0.0, amplitude=1.5):
    """Differential tap of a ring at a fixed frequency, silent before start."""
    wave = amplitude * np.sin(2 * np.pi * hertz * (time - start) + 0.3)
    return np.where(time >= start, wave, 0.01 * np.sin(2 * np.pi * 3e8 * time))


@pytest.fixture
def uneven_time():
    """Irregular time steps, as a transient writes them."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(5e-12, 40e-12, 80000)
    return np.cumsum(steps)
