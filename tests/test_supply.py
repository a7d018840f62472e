import numpy as np
import pytest
from conftest import CASES, write_wrdata

from heltock.supply import (LATE, LOAD_EDGES, STOP, SUPPLY_EDGES, crossing, loop_figures, measure,
                            step, step_figures)
from heltock.waves import MeasureError

FREQUENCY = np.logspace(3, 8.3, 400)


def two_poles(gain, first, second):
    loop = gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))
    return FREQUENCY, np.abs(loop), np.degrees(np.angle(loop))


def exact_unity(gain, first, second):
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = np.sqrt(low * high)
        size = gain / abs((1 + 1j * middle / first) * (1 + 1j * middle / second))
        low, high = (middle, high) if size > 1 else (low, middle)
    return low


# LOOP GAIN
def test_two_pole_crossing_and_margin():
    unity, margin = crossing(*two_poles(1000, 1e4, 3e6))
    expected = exact_unity(1000, 1e4, 3e6)
    assert unity == pytest.approx(expected, rel=0.01)
    wanted = 180 - np.degrees(np.arctan(expected / 1e4) + np.arctan(expected / 3e6))
    assert margin == pytest.approx(wanted, abs=0.5)


def test_positive_feedback_fails():
    frequency, magnitude, phase = two_poles(1000, 1e4, 3e6)
    with pytest.raises(MeasureError):
        crossing(frequency, magnitude, phase + 180)


def test_no_crossing_fails():
    frequency, magnitude, phase = two_poles(1e6, 1e4, 1e9)
    with pytest.raises(MeasureError):
        crossing(frequency, magnitude, phase)


def test_no_gain_fails():
    with pytest.raises(MeasureError):
        crossing(*two_poles(0.5, 1e4, 3e6))


@pytest.mark.parametrize("order", [0, 1])
def test_margin_row_takes_the_worse_load(order):
    good, poor = two_poles(1000, 1e4, 30e6), two_poles(1000, 1e4, 3e6)
    pair = (good, poor) if order == 0 else (poor, good)
    figures = loop_figures(*pair)
    worse = min(figures["phase_margin_low_deg"], figures["phase_margin_high_deg"])
    assert figures["phase_margin_deg"] == worse
    assert figures["phase_margin_deg"] == pytest.approx(crossing(*poor)[1])


# STEP RESPONSES
def decay(time, edge, size, tau):
    after = time >= edge
    return np.where(after, size * np.exp(-np.clip(time - edge, 0, None) / tau), 0.0)


def test_step_kick_late_error_and_settling():
    time = np.linspace(0, 1000e-9, 20001)
    rail = 1.44 + decay(time, 300e-9, 0.02, 60e-9)
    figures = step(time, rail, 300e-9, 1000e-9)
    assert figures["kick"] == pytest.approx(0.02, rel=0.01)
    assert figures["late"] == pytest.approx(0.02 * np.exp(-LATE / 60e-9), rel=0.1)
    assert figures["settle"] == pytest.approx(60e-9 * np.log(0.02 / 0.5e-3), rel=0.05)
    assert figures["final"] == pytest.approx(1.44, abs=1e-6)


def test_step_that_never_settles():
    time = np.linspace(0, 1000e-9, 20001)
    rail = 1.44 + 0.01 * np.sin(2 * np.pi * 3e6 * time) * (time > 300e-9)
    figures = step(time, rail, 300e-9, 1000e-9)
    assert figures["late"] > 1e-3
    assert figures["settle"] > 500e-9


def test_step_outside_the_waveform_fails():
    time = np.linspace(0, 500e-9, 1001)
    with pytest.raises(MeasureError):
        step(time, np.full_like(time, 1.44), 300e-9, 1000e-9)


def bench_waveform(kicks, shifts=(0.002, -0.001), load_ma=1.0, step_ma=0.3):
    time = np.linspace(0, STOP, 68001)
    rail = np.full_like(time, 1.44)
    for edge, kick in zip(SUPPLY_EDGES + LOAD_EDGES, kicks):
        rail += decay(time, edge, kick, 40e-9)
    rail += np.where((time > SUPPLY_EDGES[0]) & (time <= SUPPLY_EDGES[1]), shifts[0], 0.0)
    rail += np.where((time > SUPPLY_EDGES[2]) & (time <= SUPPLY_EDGES[3]), shifts[1], 0.0)
    load = np.full_like(time, load_ma * 1e-3)
    step_load = np.where((time > LOAD_EDGES[0]) & (time <= LOAD_EDGES[1]), step_ma, 0.0) * 1e-3
    return time, rail, load, step_load


@pytest.mark.parametrize("order", [0, 1])
def test_worst_kick_of_each_kind(order):
    supply_kicks = [0.01, -0.025, 0.005, 0.004]
    load_kicks = [0.03, -0.012] if order == 0 else [-0.012, 0.03]
    if order == 1:
        supply_kicks = supply_kicks[::-1]
    figures = step_figures(*bench_waveform(supply_kicks + load_kicks, shifts=(0, 0)))
    assert figures["kick_mv"] == pytest.approx(25, rel=0.05)
    assert figures["load_kick_mv"] == pytest.approx(30, rel=0.05)


def test_shifts_keep_their_sign():
    figures = step_figures(*bench_waveform([0.01, 0.01, 0.01, 0.01, 0.01, 0.01]))
    assert figures["shift_up_mv"] == pytest.approx(2, abs=0.05)
    assert figures["shift_down_mv"] == pytest.approx(-1, abs=0.05)
    assert figures["vring_shift_mv"] == pytest.approx(2, abs=0.05)
    assert figures["vring_v"] == pytest.approx(1.44, abs=1e-4)
    assert figures["load_zero_ma"] == pytest.approx(1.0, abs=1e-3)
    assert figures["load_step_ma"] == pytest.approx(0.3, abs=1e-3)


# FILES
def write_bench(folder, loop_phase=0.0):
    frequency, magnitude, phase = two_poles(1000, 1e4, 30e6)
    for name in ("low", "high"):
        with open(folder / f"supply_loop_{name}.txt", "w") as handle:
            handle.write(f"frequency mag_{name} phase_{name}\n")
            np.savetxt(handle, np.column_stack([frequency, magnitude, phase + loop_phase]))
    time, rail, load, step_load = bench_waveform([0.01] * 6)
    write_wrdata(folder / "supply_steps.txt", time, rail=rail, load=load, step_load=step_load)


def test_whole_folder(tmp_path):
    write_bench(tmp_path)
    figures = measure(tmp_path)
    assert figures["phase_margin_deg"] == pytest.approx(crossing(*two_poles(1000, 1e4, 30e6))[1])
    assert figures["vring_v"] == pytest.approx(1.44, abs=1e-4)


def test_missing_loop_file_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "supply_loop_high.txt").unlink()
    with pytest.raises(MeasureError):
        measure(tmp_path)


def test_garbled_steps_fail(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "supply_steps.txt").write_text((CASES / "garbled_wrdata.txt").read_text())
    with pytest.raises(MeasureError):
        measure(tmp_path)


def test_missing_step_load_fails(tmp_path):
    write_bench(tmp_path)
    time, rail, load, _ = bench_waveform([0.01] * 6)
    write_wrdata(tmp_path / "supply_steps.txt", time, rail=rail, load=load)
    with pytest.raises(MeasureError):
        measure(tmp_path)
