import shutil

import numpy as np
import pytest
from conftest import CASES

from heltock import characterise as ch
from heltock.waves import MeasureError

STATES = 22


# SYNTHETIC RINGS
def ring_taps(time, phase, ring, late=None, level=0.45, swing=1.6):
    """Tap pairs of an ideal ring at the given phase (cycles). late moves
    boundary j by late[j] cycles."""
    late = np.zeros(STATES) if late is None else late
    wave = {}
    for k in range(STATES // 2):
        # a sine crossing up at k/22 + late[k] and down at (k + 11)/22 + late[k + 11]
        x = np.mod(phase - k / STATES - late[k], 1.0)
        rise, fall = 0.0, 0.5 + late[k + STATES // 2] - late[k]
        difference = np.where(x < fall, np.sin(np.pi * x / fall), -np.sin(np.pi * (x - fall) / (1 - fall)))
        wave[f"t{ring}{k}"] = level + swing / 2 * difference
        wave[f"t{ring}b{k}"] = level - swing / 2 * difference
    return wave


def clocks(time, skew):
    return {f"ck{j}": 0.9 + 0.9 * np.tanh(20 * np.cos(2 * np.pi * (time - skew[j]) / 10e-9))
            for j in range(STATES)}


def frequency_p(v, vdd):
    return 40e6 + 36e6 * v - 6e6 * v ** 2 - 5e6 * v ** 3 + 4e6 * (vdd - 1.8)


def frequency_n(v, vdd):
    return 41e6 - 37e6 * v - 7e6 * v ** 2 + 6e6 * v ** 3 + 5e6 * (vdd - 1.8)


def sweep(late_p=None, skew=None, vdd=1.8, reverse=False, lag=0.0):
    """Seven input levels with zero input held over three segments of 5 MHz,
    50 mV supply ripple. ring_n's frequency follows the ripple lag radians
    late."""
    levels = [-0.4, -0.4 * 2 / 3, -0.4 / 3, 0, 0, 0, 0, 0.4 / 3, 0.4 * 2 / 3, 0.4]
    rippling = [False] * 4 + [True] * 3 + [False] * 3
    if reverse:
        levels, rippling = levels[::-1], rippling[::-1]
    segment = 160e-9
    time = np.arange(0, segment * len(levels), 25e-12)
    which = np.minimum((time // segment).astype(int), len(levels) - 1)
    level, moving = np.array(levels)[which], np.array(rippling)[which]
    angle = 2 * np.pi * 5e6 * (time - segment * rippling.index(True))
    source = vdd + np.where(moving, 0.05 * np.sin(angle), 0)
    source_n = vdd + np.where(moving, 0.05 * np.sin(angle - lag), 0)
    wave = {"input": level, "source": source, "rail": 1.44 + 0.1 * (source - vdd),
            "ctrlp": np.full_like(time, 0.7), "ctrln": np.full_like(time, 0.8)}
    step = np.diff(time, prepend=0)
    wave.update(ring_taps(time, np.cumsum(frequency_p(level, source) * step), "p", late_p))
    wave.update(ring_taps(time, np.cumsum(frequency_n(level, source_n) * step), "n"))
    wave.update(clocks(time, np.zeros(STATES) if skew is None else skew))
    return time, wave


def test_phasor_of_a_known_sine():
    time = np.arange(0, 400e-9, 50e-12)
    value = 1.8 + 0.05 * np.sin(2 * np.pi * 5e6 * time) - 0.02 * np.cos(2 * np.pi * 5e6 * time)
    assert ch.phasor(time, value, 0, 400e-9) == pytest.approx(complex(0.05, -0.02), abs=1e-6)
    with pytest.raises(MeasureError):
        ch.phasor(time, value, 500e-9, 600e-9)


@pytest.mark.parametrize("lag", [0.0, 0.5])
def test_frequency_ripple_known_answer(lag):
    time = np.arange(0, 400e-9, 5e-12)
    omega = 2 * np.pi * 5e6
    phase = 40e6 * time - 0.2e6 * np.cos(omega * time - lag) / omega
    times = [time[np.nonzero(np.diff(np.floor(phase - j / STATES)) > 0)[0] + 1] for j in range(STATES)]
    ripple = ch.frequency_ripple(times, 0, 400e-9)
    assert ripple == pytest.approx(0.2e6 * np.exp(-1j * lag), abs=2e3)


def test_frequency_ripple_needs_crossings():
    with pytest.raises(MeasureError):
        ch.frequency_ripple([np.array([1e-9])] * STATES, 0, 400e-9)


def test_ripple_window_holds_whole_periods():
    time = np.arange(0, 800e-9, 1e-9)
    source = 1.8 + np.where((time > 100e-9) & (time < 600e-9), 0.05 * np.sin(2 * np.pi * 5e6 * (time - 100e-9)), 0)
    start, stop = ch.ripple_window(time, np.zeros_like(time), source, 1.8)
    assert start == pytest.approx(101e-9 + ch.SETTLE)
    assert stop - start == pytest.approx(400e-9)
    with pytest.raises(MeasureError):
        ch.ripple_window(time, np.zeros_like(time), np.full_like(time, 1.8), 1.8)


# SWEEP
def test_sweep_reads_back_the_rings():
    result = ch.analyse_sweep(*sweep(), 1.8)
    p, n = result["tuning_p"], result["tuning_n"]
    assert np.allclose(p.c, (40e6, 36e6, -6e6, -5e6), rtol=0, atol=2e4)
    assert np.allclose(n.c, (41e6, -37e6, -7e6, 6e6), rtol=0, atol=2e4)
    assert p.kdd == pytest.approx(4e6, rel=0.02)
    assert n.kdd == pytest.approx(5e6, rel=0.02)
    assert result["rail"] == pytest.approx(1.44)
    assert abs(result["rail_ripple"]) == pytest.approx(0.1, rel=1e-3)
    assert result["residual_p"] < 2e3
    assert np.all(np.abs(result["phase_p"]) < 1e-3)
    assert result["cm_p"] == pytest.approx(0.45, abs=1e-3)
    assert result["ctrl"] == pytest.approx(0.75)
    assert np.all(np.abs(result["skew_p"]) < 1e-13)


def test_sweep_in_reverse_order():
    result = ch.analyse_sweep(*sweep(reverse=True), 1.8)
    assert np.allclose(result["tuning_p"].c, (40e6, 36e6, -6e6, -5e6), rtol=0, atol=2e4)
    assert result["tuning_n"].kdd == pytest.approx(5e6, rel=0.02)


@pytest.mark.parametrize("lag, sign", [(0.6, 1), (2.8, -1)])
def test_sweep_takes_the_ripple_magnitude(lag, sign):
    result = ch.analyse_sweep(*sweep(lag=lag), 1.8)
    assert result["tuning_p"].kdd == pytest.approx(4e6, rel=0.02)
    assert result["tuning_n"].kdd == pytest.approx(sign * 5e6, rel=0.02)
    assert result["ripple_n"].real == pytest.approx(5e6 * np.cos(lag), rel=0.02)
    assert result["ripple_n"].imag == pytest.approx(-5e6 * np.sin(lag), rel=0.02)


def test_late_boundary_and_late_clock():
    late = np.zeros(STATES)
    late[3] = 0.1 / STATES           # tap 3 rises a tenth of a state late
    late[14] = -0.05 / STATES        # tap 3 falls a twentieth early
    skew = np.zeros(STATES)
    skew[12] = 20e-12                # the clock of ring_n's tap 1
    result = ch.analyse_sweep(*sweep(late, skew), 1.8)
    expected = late - late.mean()
    assert np.allclose(result["phase_p"], expected, atol=2e-4 / STATES)
    assert result["skew_n"][1] == pytest.approx(20e-12 * 21 / 22, abs=1e-13)
    assert result["skew_p"][1] == pytest.approx(-20e-12 / 22, abs=1e-13)


def test_boundary_out_of_order_fails():
    late = np.zeros(STATES)
    late[5] = 0.6 / STATES
    with pytest.raises(MeasureError):
        ch.analyse_sweep(*sweep(late), 1.8)


@pytest.mark.parametrize("first, second", [(0.7, 0.2), (0.2, 0.7)])
def test_worst_boundary_in_either_place(first, second):
    period = np.arange(6) * 25e-9
    times = [period + j / STATES * 25e-9 for j in range(STATES)]
    times[4] = times[4] + first / STATES * 25e-9
    times[15] = times[15] + second / STATES * 25e-9
    worst = 4 if first > second else 15
    with pytest.raises(MeasureError, match=f"boundary {worst} is 0.66 states"):
        ch.phase_errors(times, 0, 150e-9)
    times[4] = period + 4 / STATES * 25e-9 + first / 3 / STATES * 25e-9
    times[15] = period + 15 / STATES * 25e-9 + second / 3 / STATES * 25e-9
    errors = ch.phase_errors(times, 0, 150e-9)
    assert errors[4] - errors[0] == pytest.approx(first / 3 / STATES, abs=1e-9)
    assert errors[15] - errors[0] == pytest.approx(second / 3 / STATES, abs=1e-9)


def test_sweep_without_supply_ripple_fails():
    time, wave = sweep()
    wave["source"] = np.full_like(time, 1.8)
    with pytest.raises(MeasureError):
        ch.analyse_sweep(time, wave, 1.8)


@pytest.mark.parametrize("name", ["empty_wrdata.txt", "garbled_wrdata.txt", "ragged_wrdata.txt"])
def test_sweep_file_that_cannot_be_read(name):
    with pytest.raises(MeasureError):
        ch.measure_sweep(CASES / name, 1.8)


# SAMPLERS
def ramp(offset, count=50, span=0.18):
    time = np.arange(0, count * 10e-9 + 2e-9, 10e-12)
    differential = -span / 2 + span * time / time[-1]
    clock = 0.9 + 0.9 * np.tanh(20 * np.cos(2 * np.pi * time / 10e-9))
    starts = np.arange(count) * 10e-9 + 2.5e-9
    decision = np.zeros_like(time)
    for start in starts:
        value = 1.8 if np.interp(start, time, differential) > offset else 0.0
        decision[(time >= start + 1e-9) & (time < start + 10e-9)] = value
    return time, differential, clock, decision


@pytest.mark.parametrize("offset", [-0.0231, 0.0415])
def test_sampler_offset(offset):
    found = ch.sampler_offset(*ramp(offset))
    assert found == pytest.approx(offset, abs=0.0019)


def test_sampler_that_never_flips_fails():
    with pytest.raises(MeasureError):
        ch.sampler_offset(*ramp(0.2))


def test_clock_edges_must_match():
    time = np.arange(0, 100e-9, 10e-12)
    edges = list(clocks(time, np.zeros(STATES)).values())
    edges[4] = np.where(time < 50e-9, edges[4], 1.8)
    with pytest.raises(MeasureError):
        ch.clock_skew(time, edges, 0, 100e-9)


# NETLIST
def test_tap_wiring_counts_couplings():
    # tp0 2 fF to vss and 1 fF to tpb0; tpb0 1 fF; every other tap net 0
    assert ch.tap_wiring(CASES / "model_netlist.spice") == pytest.approx(4e-15 / 44)


def test_tap_wiring_garbled_line_fails():
    with pytest.raises(MeasureError):
        ch.tap_wiring(CASES / "model_netlist_garbled.spice")


def test_parse_value():
    assert ch.parse_value("2.0705e-16") == pytest.approx(2.0705e-16)
    assert ch.parse_value("3f") == pytest.approx(3e-15)
    with pytest.raises(MeasureError):
        ch.parse_value("3x")


# JITTER
def rc_noise(current=1e-24, resistance=1e6, capacitance=15e-15):
    frequency = np.logspace(6, 11, 101)
    impedance = resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)
    density = np.sqrt(current) * np.abs(impedance)
    return frequency, density, impedance


def test_kappa_known_answer():
    value, figures = ch.kappa(*rc_noise(), slew=4e9, transitions=22 * 40e6)
    assert value == pytest.approx(np.sqrt(0.5e-24) / (15e-15 * 4e9), rel=1e-3)
    assert figures["cell_capacitance_ff"] == pytest.approx(15, rel=1e-3)
    assert figures["noise_current_pa_rthz"] == pytest.approx(1.0, rel=1e-3)


def test_kappa_scales_with_slew_and_noise():
    slow, _ = ch.kappa(*rc_noise(), slew=2e9, transitions=22 * 40e6)
    fast, _ = ch.kappa(*rc_noise(), slew=4e9, transitions=22 * 40e6)
    loud, _ = ch.kappa(*rc_noise(current=4e-24), slew=4e9, transitions=22 * 40e6)
    assert slow == pytest.approx(2 * fast, rel=1e-6)
    assert loud == pytest.approx(2 * fast, rel=1e-6)


def test_silent_devices_fail():
    frequency, density, impedance = rc_noise(current=1e-40)
    with pytest.raises(MeasureError):
        ch.kappa(frequency, density, impedance, slew=4e9, transitions=22 * 40e6)


def test_garbled_noise_fails():
    frequency, density, impedance = rc_noise()
    with pytest.raises(MeasureError):
        ch.kappa(frequency, density[:-1], impedance, slew=4e9, transitions=22 * 40e6)
    density[10] = np.nan
    with pytest.raises(MeasureError):
        ch.kappa(frequency, density, impedance, slew=4e9, transitions=22 * 40e6)
    with pytest.raises(MeasureError):
        ch.kappa(*rc_noise(), slew=4e9, transitions=22 * 40e9)


# DECKS
def test_prepare_fills_places_and_params(tmp_path):
    path = ch.prepare("offsets.sp", tmp_path, {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice",
                                               "ROOT": "/root"}, {"cm_p": 0.3712})
    text = path.read_text()
    assert ".include h.spice" in text and ".include /root/benches/common/logic_pin.spice" in text
    assert ".param cm_p = 0.3712" in text and ".param cm_n = 0.45" in text
    assert "$SIGNOFF" not in text and "$ROOT" not in text


def test_prepare_missing_place_or_param_fails(tmp_path):
    with pytest.raises(MeasureError):
        ch.prepare("offsets.sp", tmp_path, {"SIGNOFF_HEADER": "h.spice", "ROOT": "/root"})
    with pytest.raises(MeasureError):
        ch.prepare("offsets.sp", tmp_path, {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "c", "ROOT": "r"},
                   {"cm_x": 0.3})


def test_schematic_cell():
    text = ch.schematic_cell("ring_cell")
    assert text.startswith(".subckt ring_cell ") and text.rstrip().endswith(".ends ring_cell")
    with pytest.raises(MeasureError):
        ch.schematic_cell("nokit_cell")


def test_simulation_error_fails(tmp_path):
    shutil.copy(CASES / "model_error.sp", tmp_path)
    with pytest.raises(MeasureError):
        ch.simulate(tmp_path, [tmp_path / "model_error.sp"])


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError):
        ch.simulate(tmp_path, [tmp_path / "any.sp"])


def test_characterise_without_the_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    with pytest.raises(MeasureError):
        ch.characterise(tmp_path)


def test_window_without_a_whole_period_is_skipped():
    times = [np.array([10e-9]) + j * 1e-9 for j in range(STATES)]
    assert ch.phase_errors(times, 0, 100e-9) is None
    with pytest.raises(MeasureError):
        ch.frequency(times, 0, 100e-9)
