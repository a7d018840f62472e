import numpy as np
import pytest

from conftest import write_wrdata
from heltock import cl_whole, dsp
from heltock.waves import MeasureError


def register_waves(path, states_p, states_n, vdd=1.8):
    """Retimed taps that change 3 ns after each rising clock edge, one state
    pair a clock."""
    step = 0.1e-9
    clocks = len(states_p)
    time = np.arange(int(clocks * 10e-9 / step)) * step
    clock = np.where(np.mod(time, 10e-9) < 5e-9, vdd, 0.0)
    index = np.clip(np.floor((time - 3e-9) / 10e-9).astype(int), 0, clocks - 1)
    columns = {"clk_logic": clock}
    for ring, states in (("p", states_p), ("n", states_n)):
        taps = np.array([dsp.taps_of(s) for s in states])[index]
        for k in range(11):
            columns[f"r{ring}{k}"] = ((taps >> k) & 1) * vdd
    return write_wrdata(path, time, **columns)


def test_count_is_the_triangle_of_the_difference():
    for difference in range(22):
        p, n = dsp.taps_of((difference + 5) % 22), dsp.taps_of(5)
        assert cl_whole.counts([p], [n])[0] == min(difference, 22 - difference)
        assert cl_whole.differences([p], [n])[0] == difference


def test_mean_count_and_lock_from_waves(tmp_path):
    states_p = [(7 + 3 * k) % 22 for k in range(160)]
    states_n = [(3 * k) % 22 for k in range(160)]
    mean, unlocked, clocks = cl_whole.lock_figures(register_waves(tmp_path / "w.txt", states_p, states_n), 1.8)
    assert mean == pytest.approx(7.0)
    assert unlocked == 0
    assert clocks >= cl_whole.LEAST_CLOCKS


def test_falling_side_counts_as_unlocked(tmp_path):
    states_p = [(3 * k) % 22 for k in range(160)]
    states_n = [(7 + 3 * k) % 22 for k in range(160)]
    mean, unlocked, clocks = cl_whole.lock_figures(register_waves(tmp_path / "w.txt", states_p, states_n), 1.8)
    assert mean == pytest.approx(7.0)
    assert unlocked == clocks


def test_registers_read_before_the_edge(tmp_path):
    states_p = [k % 22 for k in range(160)]
    states_n = [0] * 160
    time, wave = cl_whole.read_wrdata(register_waves(tmp_path / "w.txt", states_p, states_n), ["clk_logic", *cl_whole.REGISTERS])
    edges, taps_p, _ = cl_whole.registered(time, wave, 1.8)
    first = int(round(edges[0] / 10e-9))
    assert dsp.decode(taps_p[0]) == (first - 1) % 22


def test_lock_time_is_the_last_entry():
    edges = np.arange(200) * 10e-9
    difference = np.full(200, 5)
    difference[[3, 40]] = [15, 0]
    assert cl_whole.lock_time(edges, difference) == pytest.approx(410e-9)


def test_lock_time_fails_when_out_at_the_end():
    edges = np.arange(200) * 10e-9
    difference = np.full(200, 5)
    difference[-1] = 12
    with pytest.raises(MeasureError):
        cl_whole.lock_time(edges, difference)
    difference[-1] = 5
    difference[150] = 16
    with pytest.raises(MeasureError):
        cl_whole.lock_time(edges, difference)


def test_worst_error_in_both_orders():
    assert cl_whole.worst_error([0, 10], [2, 0], 200) == pytest.approx(5.0)
    assert cl_whole.worst_error([10, 0], [0, 2], 200) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        cl_whole.worst_error([0, np.nan], [0, 0], 200)


def test_too_few_settled_clocks_fails(tmp_path):
    states = [5] * 60
    with pytest.raises(MeasureError):
        cl_whole.lock_figures(register_waves(tmp_path / "w.txt", states, [0] * 60), 1.8)


def test_missing_register_fails(tmp_path):
    path = register_waves(tmp_path / "w.txt", [5] * 160, [0] * 160)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    drop = header.index("rn3")
    path.write_text("\n".join(" ".join(v for i, v in enumerate(line.split()) if i != drop) for line in lines))
    with pytest.raises(MeasureError):
        cl_whole.lock_figures(path, 1.8)


def test_startup_lock_after_the_ramp(tmp_path):
    from heltock import cl_startup

    states_n = [(3 * k) % 22 for k in range(260)]
    states_p = [(n + (15 if k < 130 else 7)) % 22 for k, n in enumerate(states_n)]
    path = register_waves(tmp_path / "w.txt", states_p, states_n)
    text = path.read_text().splitlines()
    rows = [text[0] + " supply"] + [line + " 1.8" for line in text[1:]]
    path.write_text("\n".join(rows) + "\n")
    figures = cl_startup.measure(path, ramp_end=0.5e-6)
    assert figures["lock_ns"] == pytest.approx(810.0, abs=0.5)
    assert figures["mean_count"] == pytest.approx(7.0)


def test_startup_never_locked_fails(tmp_path):
    from heltock import cl_startup

    states_n = [(3 * k) % 22 for k in range(200)]
    states_p = [(n + 15) % 22 for n in states_n]
    path = register_waves(tmp_path / "w.txt", states_p, states_n)
    text = path.read_text().splitlines()
    path.write_text("\n".join([text[0] + " supply"] + [line + " 1.8" for line in text[1:]]) + "\n")
    with pytest.raises(MeasureError):
        cl_startup.measure(path, ramp_end=0.5e-6)


def test_code_of_count_is_centred_on_half_the_triangle():
    assert cl_whole.code_of_count(5.5, 532.0) == pytest.approx(0.0)
    assert cl_whole.code_of_count(9.07, 532.0) == pytest.approx(3.57 * 532.0)
    assert cl_whole.code_of_count(1.93, 532.0) == pytest.approx(-3.57 * 532.0)
