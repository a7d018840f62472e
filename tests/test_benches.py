import re
from pathlib import Path

import numpy as np
import pytest
from conftest import tone, write_wrdata

from heltock import psr, ring, startup, whole
from heltock.waves import MeasureError, parse_time


# WHOLE
def whole_file(path, f_p, f_n, word, time):
    columns = {"tap_p": tone(time, f_p), "tap_n": tone(time, f_n)}
    valid = ((time > 1.5e-6) & (time < 1.51e-6)).astype(float)
    for k in range(11, -1, -1):
        columns[f"c{k}"] = valid * ((word >> k) & 1)
    columns["valid"] = valid
    columns["overload"] = np.zeros_like(time)
    return write_wrdata(path, time, **columns)


def test_whole_expected_word(tmp_path):
    time = np.linspace(0, 1.8e-6, 180001)
    # 60 against 40 MHz: d = 4.4 a sample, 601.6 LSB
    figures = whole.measure(whole_file(tmp_path / "w.txt", 60e6, 40e6, 602, time))
    assert figures["code_lsb"] == 602
    assert figures["code_expected_lsb"] == pytest.approx(601.5625, abs=0.05)
    assert figures["code_error_lsb"] == pytest.approx(0.4375, abs=0.05)


def test_whole_swapped_rings_show(tmp_path):
    time = np.linspace(0, 1.8e-6, 180001)
    figures = whole.measure(whole_file(tmp_path / "w.txt", 40e6, 60e6, 602, time))
    assert figures["code_error_lsb"] > 1000


def test_whole_negative_word(tmp_path):
    time = np.linspace(0, 1.8e-6, 180001)
    figures = whole.measure(whole_file(tmp_path / "w.txt", 40e6, 60e6, -602 & 0xFFF, time))
    assert figures["code_lsb"] == -602
    assert figures["code_error_lsb"] < 1


def test_whole_without_words_fails(tmp_path):
    time = np.linspace(0, 1.8e-6, 180001)
    path = whole_file(tmp_path / "w.txt", 60e6, 40e6, 602, time)
    text = open(path).read().splitlines()
    names = text[0].split()
    column = names.index("valid")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "0"
    open(path, "w").write("\n".join([text[0]] + [" ".join(r) for r in rows]) + "\n")
    with pytest.raises(MeasureError):
        whole.measure(path)


# PSR
def test_rejection_known_answer():
    base = (50e6, 50e6)
    plus, minus = (52.5e6, 47.5e6), (47.5e6, 52.5e6)      # 100 MHz/V
    small = (51.0e6, 50.99e6)                              # 0.1 mV referred
    large = (49.0e6, 49.05e6)                              # 0.5 mV referred
    for stepped in ([small, large], [large, small]):
        worst = psr.rejection(base, stepped, plus, minus)
        assert worst["rejection_db"] == pytest.approx(20 * np.log10(90 / 0.5), abs=0.01)
        assert worst["kdiff_mhz_per_v"] == pytest.approx(100, rel=1e-9)
        assert worst["common_shift_mhz"] == pytest.approx(0.975, rel=1e-6)
        assert worst["mismatch_pct"] == pytest.approx(0.05 / 0.975 * 100, rel=1e-6)
        assert worst["shift_ratio"] == pytest.approx(0.05 / 0.975, rel=1e-6)


def test_rejection_gain_sign():
    with pytest.raises(MeasureError):
        psr.rejection((50e6, 50e6), [(51e6, 51e6)], (47.5e6, 52.5e6), (52.5e6, 47.5e6))


@pytest.fixture
def psr_time():
    """Irregular time steps over 3.5 us, longer than the psr run."""
    return np.cumsum(np.random.default_rng(11).uniform(5e-12, 40e-12, 156000))


PSR_EDGES = [start for start, _ in psr.segment_edges()] + [1e-5]
RAIL_LEVEL = 1.44  # V


def psr_file(path, time, segments, rail=None):
    pick = [(time >= a) & (time < b) for a, b in zip(PSR_EDGES, PSR_EDGES[1:])]
    step = np.diff(time, prepend=0)
    f_p = np.select(pick, [s[0] for s in segments])
    f_n = np.select(pick, [s[1] for s in segments])
    if rail is None:
        rail = np.full_like(time, RAIL_LEVEL)
    return write_wrdata(path, time, tap_p=np.sin(2 * np.pi * np.cumsum(f_p * step)),
                        tap_n=np.sin(2 * np.pi * np.cumsum(f_n * step)), rail=rail)


def settling_rail(time, shifts, kicks, tau=30e-9):
    """Rail that moves to RAIL_LEVEL + shift in each segment, from a kick decaying with tau."""
    rail = np.full_like(time, RAIL_LEVEL)
    for (start, stop), shift, kick in zip(psr.segment_edges(), shifts, kicks):
        inside = (time >= start) & (time < stop)
        rail[inside] += shift + kick * np.exp(-(time[inside] - start) / tau)
    return rail


# 100 MHz/V, and 0.5 mV referred at one input, 1 mV at the other
KDIFF = [(52.5e6, 47.5e6), (47.5e6, 52.5e6)]
HALF = [(50e6, 50e6), (51e6, 50.99e6), (49e6, 49.05e6)]
ONE = [(60e6, 40e6), (61e6, 40.9e6), (59.2e6, 39.2e6)]
# +0.36 V: 11.5 mV referred with the differential shift 1.9167 times the
# common one on one step, 2 mV on the other
FULL_WORST = (71.175e6, 34.025e6)
FULL_OTHER = (69.4e6, 33.6e6)


@pytest.mark.parametrize("worse", ["zero", "offset"])
def test_psr_file(tmp_path, psr_time, worse):
    zero, offset = (ONE, HALF) if worse == "zero" else (HALF, ONE)
    full = [(70e6, 34e6), FULL_WORST, FULL_OTHER]
    figures = psr.measure(psr_file(tmp_path / "psr.txt", psr_time, zero + KDIFF + offset + full))
    assert figures["rejection_db"] == pytest.approx(39.08, abs=0.3)
    assert figures["input_referred_mv"] == pytest.approx(1.0, abs=0.03)
    assert figures[f"rejection_{worse}_db"] == pytest.approx(39.08, abs=0.3)
    better = "offset" if worse == "zero" else "zero"
    assert figures[f"rejection_{better}_db"] == pytest.approx(45.1, abs=0.3)
    assert figures[f"shift_ratio_{worse}"] == pytest.approx(0.1 / 0.95, rel=0.03)
    assert figures[f"shift_ratio_{better}"] == pytest.approx(0.05 / 0.975, rel=0.03)
    assert figures["kdiff_mhz_per_v"] == pytest.approx(100, rel=0.01)
    assert figures["vring_v"] == pytest.approx(RAIL_LEVEL, abs=1e-9)
    assert figures["vring_shift_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_psr_full_scale_steps(tmp_path, psr_time, order):
    steps = [FULL_WORST, FULL_OTHER][::1 - 2 * order]
    full = [(70e6, 34e6), *steps]
    figures = psr.measure(psr_file(tmp_path / "psr.txt", psr_time, HALF + KDIFF + HALF + full))
    assert figures["rejection_fs_db"] == pytest.approx(20 * np.log10(90 / 11.5), abs=0.1)
    assert figures["input_referred_fs_mv"] == pytest.approx(11.5, rel=0.02)
    assert figures["common_shift_fs_mhz"] == pytest.approx(0.6, rel=0.05)
    assert figures["shift_ratio_fs"] == pytest.approx(1.15 / 0.6, rel=0.05)
    # The locked row's figure stays the worst of zero input and +20 mV
    assert figures["rejection_db"] == pytest.approx(45.1, abs=0.3)


def kick_settles(kick, length, tau=30e-9):
    """Settling of a kick decaying with tau in a segment of `length`, against
    the window mean, which still holds a little of the kick's tail. The
    centred mean over the smoothing span scales the kick by
    (2 tau / span) sinh(span / (2 tau))."""
    window, half = psr.WINDOW, psr.SMOOTHING / 2
    tail = kick * tau / window * (np.exp(-(length - window) / tau) - np.exp(-length / tau))
    smoothing = tau / half * np.sinh(half / tau)
    return tau * np.log(kick * smoothing / (psr.SETTLED + tail)), tail


@pytest.mark.parametrize("order", [0, 1])
def test_psr_rail_shift_and_settling(tmp_path, psr_time, order):
    # Stepped segments 1 and 9 carry +3 mV and -2 mV, in either order; every
    # segment after the first starts with a kick decaying with 50 ns, 30 mV on
    # the -2 mV segment and 0.4 mV, inside the band, elsewhere. The 30 mV
    # kick settles after about 205 ns, which leaves its window less margin
    # than the 50 ns of the second Kdiff segment.
    shifts = [0.0] * 11
    shifts[1], shifts[9] = (3e-3, -2e-3)[::1 - 2 * order]
    kicks = [0.0] + [0.4e-3] * 10
    kicks[1 if order else 9] = 30e-3
    rail = settling_rail(psr_time, shifts, kicks, tau=50e-9)
    figures = psr.measure(psr_file(tmp_path / "psr.txt", psr_time, HALF + KDIFF + HALF + HALF, rail))
    settle, _ = kick_settles(30e-3, psr.STEPPED, tau=50e-9)
    assert figures["vring_shift_mv"] == pytest.approx(3.0, abs=0.005)
    assert figures["vring_settle_ns"] == pytest.approx(settle * 1e9, abs=1.0)
    assert figures["window_margin_ns"] == pytest.approx((psr.STEPPED - psr.WINDOW - settle) * 1e9,
                                                        abs=1.0)


def test_psr_window_before_settling(tmp_path, psr_time):
    # A 150 mV kick decaying with 52 ns on the +0.36 V base segment settles
    # only inside its window (about 259 ns), and stays in the band to its end.
    kicks = [0.0] * 11
    kicks[8] = 150e-3
    rail = settling_rail(psr_time, [0.0] * 11, kicks, tau=52e-9)
    figures = psr.measure(psr_file(tmp_path / "psr.txt", psr_time, HALF + KDIFF + HALF + HALF, rail))
    settle, _ = kick_settles(150e-3, psr.BASE_FULL, tau=52e-9)
    assert settle > psr.BASE_FULL - psr.WINDOW
    assert figures["window_margin_ns"] == pytest.approx((psr.BASE_FULL - psr.WINDOW - settle) * 1e9,
                                                        abs=1.0)
    assert figures["vring_settle_ns"] == pytest.approx(settle * 1e9, abs=1.0)


def test_psr_short_file_fails(tmp_path, psr_time):
    time = psr_time[psr_time < 3.2e-6]
    with pytest.raises(MeasureError):
        psr.measure(psr_file(tmp_path / "psr.txt", time, HALF + KDIFF + HALF + HALF))


def test_psr_without_rail_fails(tmp_path, psr_time):
    path = psr_file(tmp_path / "psr.txt", psr_time, HALF + KDIFF + HALF + HALF)
    lines = open(path).read().splitlines()
    kept = [" ".join(line.split()[:-1]) for line in lines]
    open(path, "w").write("\n".join(kept) + "\n")
    with pytest.raises(MeasureError):
        psr.measure(path)


def test_psr_deck_matches_segments():
    deck = (Path(__file__).parents[1] / "benches" / "psr.sp").read_text()
    params = dict(re.findall(r"^\.param (\w+) = (\S+)$", deck, re.M))
    lengths = [parse_time(params[name]) for name in
               ("base_zero", "stepped", "kdiff_plus", "kdiff_minus", "base_offset", "base_full")]
    assert lengths == pytest.approx([psr.BASE_ZERO, psr.STEPPED, psr.KDIFF_PLUS, psr.KDIFF_MINUS,
                                     psr.BASE_OFFSET, psr.BASE_FULL], rel=1e-9)
    stop = re.search(r"^tran 100p (\S+)$", deck, re.M).group(1)
    assert parse_time(stop) == pytest.approx(psr.segment_edges()[-1][1], rel=1e-9)


# RING
def ring_file(path, time, segments, levels_p=None, levels_n=None):
    """Taps of both rings, tap k of each crossing at its own level."""
    edges = [0, 200e-9, 350e-9, 500e-9, 1e-5]
    pick = [(time >= a) & (time < b) for a, b in zip(edges, edges[1:])]
    step = np.diff(time, prepend=0)
    columns = {}
    for ring, index, levels in (("p", 0, levels_p), ("n", 1, levels_n)):
        phase = 2 * np.pi * np.cumsum(np.select(pick, [s[index] for s in segments]) * step)
        columns[f"tap_{ring}"] = 1.2 * np.sin(phase)
        for k in range(11):
            level = 0.4 if levels is None else levels[k]
            swing = 0.6 * np.sin(phase - np.pi * k / 11)
            columns[f"t{ring}{k}"] = level + swing
            columns[f"t{ring}b{k}"] = level - swing
    return write_wrdata(path, time, **columns)


@pytest.mark.parametrize("swap", [False, True])
def test_ring_figures(tmp_path, uneven_time, swap):
    segments = [(70e6, 30e6), (31e6, 69e6), (90e6, 10e6), (12e6, 88e6)]
    if swap:
        segments = [(b, a) for a, b in segments[:2]] + segments[2:]
    figures = ring.measure(ring_file(tmp_path / "ring.txt", uneven_time, segments))
    assert figures["fmin_mhz"] == pytest.approx(30, rel=1e-3)
    assert figures["fmax_mhz"] == pytest.approx(70, rel=1e-3)
    assert figures["overrange_mhz"] == pytest.approx(90, rel=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_ring_crossing_levels(tmp_path, uneven_time, swap):
    segments = [(70e6, 30e6), (31e6, 69e6), (90e6, 10e6), (12e6, 88e6)]
    # ring_p spans 0.30 to 0.42 V, ring_n 0.35 to 0.38 V
    levels_p = [0.30 + 0.012 * k for k in range(11)][::-1 if swap else 1]
    levels_n = [0.35 + 0.003 * k for k in range(11)]
    if swap:
        levels_p, levels_n = levels_n, levels_p
    figures = ring.measure(ring_file(tmp_path / "ring.txt", uneven_time, segments,
                                     levels_p, levels_n))
    assert figures["crossing_min_v"] == pytest.approx(0.30, abs=1e-3)
    assert figures["crossing_max_v"] == pytest.approx(0.42, abs=1e-3)
    assert figures["crossing_spread_v"] == pytest.approx(0.12, abs=1e-3)


def test_ring_missing_tap_fails(tmp_path, uneven_time):
    segments = [(70e6, 30e6), (31e6, 69e6), (90e6, 10e6), (12e6, 88e6)]
    path = ring_file(tmp_path / "ring.txt", uneven_time, segments)
    lines = open(path).read().splitlines()
    names = lines[0].split()
    keep = [k for k, name in enumerate(names) if name != "tnb7"]
    open(path, "w").write("\n".join(" ".join(line.split()[k] for k in keep) for line in lines) + "\n")
    with pytest.raises(MeasureError):
        ring.measure(path)


def test_ring_dead_at_rail_fails(tmp_path, uneven_time):
    segments = [(70e6, 30e6), (31e6, 69e6), (5e6, 10e6), (12e6, 88e6)]
    with pytest.raises(MeasureError):
        ring.measure(ring_file(tmp_path / "ring.txt", uneven_time, segments))


# STARTUP
RAIL = 1.44  # V


def startup_wave(time, start, hertz, peak=1.7):
    """Ring growing from noise to full swing from `start` on."""
    grow = np.clip((time - start) / 30e-9, 0, 1)
    return peak * grow * np.sin(2 * np.pi * hertz * (time - start)) + 0.001


@pytest.mark.parametrize("order", [0, 1])
def test_startup_later_ring(tmp_path, order):
    time = np.linspace(0, 1.4e-6, 280001)
    starts = [1.02e-6, 1.10e-6][::1 - 2 * order]
    path = write_wrdata(tmp_path / "startup.txt", time,
                        tap_p=startup_wave(time, starts[0], 50e6),
                        tap_n=startup_wave(time, starts[1], 50e6),
                        supply=np.minimum(time / 1e-6, 1) * 1.62,
                        rail=np.minimum(time / 1e-6, 1) * RAIL)
    # The later ring crosses every 10 ns from 1.10 us on, and its peaks reach
    # 80% of 1.62 V from the one at 25 ns, so the crossings at 30, 40 and
    # 50 ns count: 150 ns after the ramp.
    assert startup.measure(path)["delay_ns"] == pytest.approx(150, abs=0.5)


def test_startup_dead_ring_fails(tmp_path):
    time = np.linspace(0, 1.4e-6, 140001)
    path = write_wrdata(tmp_path / "startup.txt", time,
                        tap_p=startup_wave(time, 1.02e-6, 50e6),
                        tap_n=0.2 * np.sin(2 * np.pi * 50e6 * time),
                        supply=np.minimum(time / 1e-6, 1) * 1.62,
                        rail=np.minimum(time / 1e-6, 1) * RAIL)
    with pytest.raises(MeasureError):
        startup.measure(path)


def fast_ramp_file(tmp_path):
    """Rings starting 20 and 60 ns into a 10 ns ramp to 1.62 V."""
    time = np.linspace(0, 0.4e-6, 80001)
    return write_wrdata(tmp_path / "startup.txt", time,
                        tap_p=startup_wave(time, 20e-9, 50e6),
                        tap_n=startup_wave(time, 60e-9, 50e6),
                        supply=np.minimum(time / 10e-9, 1) * 1.62,
                        rail=np.minimum(time / 10e-9, 1) * RAIL)


@pytest.mark.parametrize("order", [0, 1])
def test_startup_fast_ramp(tmp_path, order):
    time = np.linspace(0, 0.4e-6, 80001)
    starts = [20e-9, 60e-9][::1 - 2 * order]
    path = write_wrdata(tmp_path / "startup.txt", time,
                        tap_p=startup_wave(time, starts[0], 50e6),
                        tap_n=startup_wave(time, starts[1], 50e6),
                        supply=np.minimum(time / 10e-9, 1) * 1.62,
                        rail=np.minimum(time / 10e-9, 1) * RAIL)
    # The later ring's crossings at 30, 40 and 50 ns after its start count,
    # which is 110 ns into the run and 100 ns after the ramp's end.
    assert startup.measure(path, "10n")["delay_ns"] == pytest.approx(100, abs=0.5)
    assert startup.measure(path, "1e-8")["delay_ns"] == pytest.approx(100, abs=0.5)
    assert startup.measure(path, "20n")["delay_ns"] == pytest.approx(90, abs=0.5)


def test_startup_default_ramp_is_1us(tmp_path):
    time = np.linspace(0, 1.4e-6, 280001)
    path = write_wrdata(tmp_path / "startup.txt", time,
                        tap_p=startup_wave(time, 1.02e-6, 50e6),
                        tap_n=startup_wave(time, 1.10e-6, 50e6),
                        supply=np.minimum(time / 1e-6, 1) * 1.62,
                        rail=np.minimum(time / 1e-6, 1) * RAIL)
    assert startup.measure(path)["delay_ns"] == pytest.approx(150, abs=0.5)
    assert startup.measure(path, "1u")["delay_ns"] == pytest.approx(150, abs=0.5)


def test_startup_run_shorter_than_ramp_fails(tmp_path):
    path = fast_ramp_file(tmp_path)
    with pytest.raises(MeasureError):
        startup.measure(path)


@pytest.mark.parametrize("text", ["10x", "ten", "", "n", "-10n", "0", "nan"])
def test_startup_garbled_ramp_fails(tmp_path, text):
    path = fast_ramp_file(tmp_path)
    with pytest.raises(MeasureError):
        startup.measure(path, text)


def test_startup_post_takes_ramp_end(tmp_path, monkeypatch, capsys):
    fast_ramp_file(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.run_post("startup", startup.measure, None, ["10n"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["delay_ns"]) == pytest.approx(100, abs=0.5)
    assert float(printed["vring_v"]) == pytest.approx(1.44, abs=1e-6)
    assert startup.run_post("startup", startup.measure, None, ["ten"]) != 0


def rail_file(tmp_path, rail_level, peak):
    """Rings that start 20 and 60 ns into a 10 ns ramp and peak at `peak`."""
    time = np.linspace(0, 0.4e-6, 80001)
    return write_wrdata(tmp_path / "startup.txt", time,
                        tap_p=startup_wave(time, 20e-9, 50e6, peak),
                        tap_n=startup_wave(time, 60e-9, 50e6, peak),
                        supply=np.minimum(time / 10e-9, 1) * 1.62,
                        rail=np.minimum(time / 10e-9, 1) * rail_level)


def test_startup_counts_against_the_rail(tmp_path):
    # Taps peaking at 1.25 V reach 80% of a 1.44 V rail (1.152 V) but not
    # 80% of the 1.62 V supply (1.296 V). The later ring's peak 25 ns after
    # its start is still under 1.152 V, so its crossings at 40, 50 and 60 ns
    # count: 110 ns after the ramp.
    figures = startup.measure(rail_file(tmp_path, 1.44, 1.25), "10n")
    assert figures["delay_ns"] == pytest.approx(110, abs=0.5)
    assert figures["vring_v"] == pytest.approx(1.44, abs=1e-6)


def test_startup_taps_short_of_the_rail_fail(tmp_path):
    # The same taps on a 1.60 V rail stay under 80% of it (1.28 V).
    with pytest.raises(MeasureError):
        startup.measure(rail_file(tmp_path, 1.60, 1.25), "10n")


def test_startup_dead_rail_fails(tmp_path):
    with pytest.raises(MeasureError):
        startup.measure(rail_file(tmp_path, 0.3, 1.25), "10n")


def test_startup_without_rail_fails(tmp_path):
    time = np.linspace(0, 0.4e-6, 80001)
    path = write_wrdata(tmp_path / "startup.txt", time,
                        tap_p=startup_wave(time, 20e-9, 50e6),
                        tap_n=startup_wave(time, 60e-9, 50e6),
                        supply=np.minimum(time / 10e-9, 1) * 1.62)
    with pytest.raises(MeasureError):
        startup.measure(path, "10n")
