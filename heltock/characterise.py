import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from heltock import STATES
from heltock.model import Converter, Ring, Tuning
from heltock.waves import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
STAGES = STATES // 2
SETTLE = 60e-9             # after each step of input or supply
LEAST_WINDOW = 50e-9
HYSTERESIS = 0.1           # V of differential tap voltage
LEAST_LEVELS = 7
RIPPLE_HZ = 5e6            # supply ripple of sweep.sp
BOLTZMANN = 1.380649e-23

TAPS = {ring: [(f"t{ring}{k}", f"t{ring}b{k}") for k in range(STAGES)] for ring in "pn"}
CLOCKS = {"p": [f"ck{k}" for k in range(STAGES)],
          "n": [f"ck{STAGES + k}" for k in range(STAGES)]}
DECISIONS = {ring: [f"q{ring}{k}" for k in range(STAGES)] for ring in "pn"}


# DECKS
def prepare(deck, folder, places, params=None):
    """Copy a deck of benches/model into folder with its $NAME places filled
    and the named .param lines set."""
    text = (DECKS / deck).read_text()

    def place(match):
        name = match.group(1)
        if name not in places:
            raise MeasureError(f"{deck} names ${name}, which has no value")
        return str(places[name])

    text = re.sub(r"\$([A-Z_]+)", place, text)
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\.param {name} = \S+$", re.MULTILINE)
        text, count = pattern.subn(f".param {name} = {value:.6g}", text)
        if count != 1:
            raise MeasureError(f"{deck} has {count} .param lines for {name}")
    path = Path(folder) / deck
    path.write_text(text)
    return path


def simulate(folder, decks):
    """Run one or two prepared decks side by side in folder."""
    if not 1 <= len(decks) <= 2:
        raise ValueError("one or two decks at a time")
    runs = []
    for deck in decks:
        log = open(Path(folder) / (Path(deck).stem + ".log"), "w")
        try:
            process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            log.close()
            for _, started, other in runs:
                started.kill()
                started.wait()
                other.close()
            raise MeasureError(f"cannot start ngspice: {error}") from error
        runs.append((deck, process, log))
    failures = []
    for deck, process, log in runs:
        code = process.wait()
        log.close()
        failure = run_failure(Path(deck).name, code, log.name)
        if failure:
            failures.append(failure)
    if failures:
        raise MeasureError("; ".join(failures))


def run_failure(name, code, log):
    """What went wrong in a finished ngspice run, from its exit code and its
    log's error lines, or None."""
    with open(log, errors="replace") as handle:
        errors = [line.strip() for line in handle if re.match(r"\s*(Error|ERROR)\b", line)]
    if code or errors:
        return f"{name} (exit {code}): {errors[0] if errors else 'no error line'}"
    return None


# CROSSINGS
def crossings(time, value, hysteresis=HYSTERESIS):
    """Zero crossings of a differential tap that pass from beyond -hysteresis
    to beyond +hysteresis or back. Returns sample index, share of the step,
    interpolated time, slope and direction (+1 rising) of each."""
    state = np.where(value > hysteresis, 1, np.where(value < -hysteresis, -1, 0))
    marked = np.nonzero(state)[0]
    turns = np.nonzero(np.diff(state[marked]) != 0)[0]
    index = []
    for turn in turns:
        first, last = marked[turn], marked[turn + 1]
        signs = np.sign(value[first:last + 1])
        changes = np.nonzero(signs[:-1] != signs[1:])[0]
        index.append(first + changes[-1])
    index = np.array(index, dtype=int)
    v0, v1 = value[index], value[index + 1]
    share = v0 / (v0 - v1)
    step = time[index + 1] - time[index]
    stamps = time[index] + share * step
    slope = (v1 - v0) / step
    return index, share, stamps, slope, np.sign(slope).astype(int)


def boundaries(time, wave, ring):
    """Crossing times and slopes of the ring's 22 state boundaries: tap k
    rising is boundary k, tap k falling is boundary k + 11."""
    times, slopes, levels = [None] * STATES, [None] * STATES, [None] * STATES
    for k, (plus, minus) in enumerate(TAPS[ring]):
        index, share, stamps, slope, direction = crossings(time, wave[plus] - wave[minus])
        level = wave[plus][index] + share * (wave[plus][index + 1] - wave[plus][index])
        for boundary, sense in ((k, 1), (k + STAGES, -1)):
            pick = direction == sense
            times[boundary], slopes[boundary], levels[boundary] = stamps[pick], slope[pick], level[pick]
    return times, slopes, levels


def inside(values, start, stop):
    return (values >= start) & (values <= stop)


# WINDOWS
def plateaus(time, level, source, settle=SETTLE, least=LEAST_WINDOW):
    """Windows where the input and supply sources hold still, less the
    settling time after each step: (start, stop) pairs."""
    still = (np.abs(np.diff(level)) < 1e-6) & (np.abs(np.diff(source)) < 1e-6)
    edges = np.diff(np.concatenate([[0], still.astype(int), [0]]))
    starts, stops = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]
    windows = []
    for first, last in zip(starts, stops):
        start, stop = time[first] + settle, time[last]
        if stop - start >= least:
            windows.append((start, stop))
    return windows


# FREQUENCY AND BOUNDARY TIMING
def frequency(times, start, stop):
    """Mean frequency over a window from every boundary's crossings, each
    boundary with its own intercept."""
    product = square = 0.0
    used = 0
    for stamps in times:
        x = stamps[inside(stamps, start, stop)]
        if len(x) < 2:
            continue
        count = np.arange(len(x)) - (len(x) - 1) / 2
        product += np.sum(count * (x - x.mean()))
        square += np.sum(count ** 2)
        used += 1
    if used < 4 or product <= 0:
        raise MeasureError(f"too few crossings between {start:.3e} and {stop:.3e} s")
    return square / product


def phase_errors(times, start, stop):
    """Each boundary's mean position within the periods of boundary 0 less
    its ideal j/22, in cycles, with the mean over boundaries removed, or
    None where the window holds no whole period of boundary 0."""
    reference = times[0][inside(times[0], start, stop)]
    if len(reference) < 2:
        return None
    errors = np.zeros(STATES)
    for j, stamps in enumerate(times):
        period = np.searchsorted(reference, stamps, side="right") - 1
        pick = (period >= 0) & (period < len(reference) - 1)
        if not pick.any():
            raise MeasureError(f"boundary {j} never crosses inside a period of boundary 0")
        begin = reference[period[pick]]
        share = (stamps[pick] - begin) / (reference[period[pick] + 1] - begin)
        errors[j] = np.mean(share) - j / STATES
    errors -= errors.mean()
    worst = int(np.argmax(np.abs(errors)))
    if abs(errors[worst]) > 0.5 / STATES:
        raise MeasureError(f"boundary {worst} is {errors[worst] * STATES:.2f} states from its place")
    return errors


# FITS
def fit_tuning(levels, frequencies, kdd=0.0, vdd0=1.8):
    """Cubic tuning curve and the rms residual of the fit in Hz."""
    levels, frequencies = np.asarray(levels, float), np.asarray(frequencies, float)
    if len(np.unique(np.round(levels, 4))) < LEAST_LEVELS:
        raise MeasureError(f"{len(np.unique(np.round(levels, 4)))} input levels, {LEAST_LEVELS} needed")
    if not np.all(np.isfinite(frequencies)):
        raise MeasureError("a level has no frequency")
    tuning = Tuning.fit(levels, frequencies, kdd, vdd0)
    residual = frequencies - tuning.frequency(levels)
    return tuning, float(np.sqrt(np.mean(residual ** 2)))


# SUPPLY RIPPLE
def ripple_window(time, level, source, vdd, settle=SETTLE):
    """Whole ripple periods at zero input after the settling time."""
    moving = (np.abs(source - vdd) > 1e-4) & (np.abs(level) < 1e-6)
    if not moving.any():
        raise MeasureError("no supply ripple at zero input")
    index = np.nonzero(moving)[0]
    start, stop = time[index[0]] + settle, time[index[-1]]
    periods = np.floor((stop - start) * RIPPLE_HZ + 1e-6)
    if periods < 1:
        raise MeasureError("the supply ripple is shorter than one period after settling")
    return start, start + periods / RIPPLE_HZ


def phasor(time, value, start, stop):
    """Complex amplitude S + iT of S sin(wt) + T cos(wt) over a window."""
    pick = inside(time, start, stop)
    if np.count_nonzero(pick) < 8:
        raise MeasureError(f"too few points between {start:.3e} and {stop:.3e} s")
    angle = 2 * np.pi * RIPPLE_HZ * time[pick]
    basis = np.column_stack([np.ones_like(angle), np.sin(angle), np.cos(angle)])
    (_, sine, cosine), *_ = np.linalg.lstsq(basis, value[pick], rcond=None)
    return complex(sine, cosine)


def frequency_ripple(times, start, stop):
    """Complex amplitude of a ring's frequency at the ripple frequency, in Hz,
    from every boundary's crossings: each boundary's count k at its crossing
    time t is fitted by k = a_j + f0 t - B cos(wt)/w + C sin(wt)/w, so
    that f(t) = f0 + B sin(wt) + C cos(wt)."""
    omega = 2 * np.pi * RIPPLE_HZ
    rows, counts = [], []
    used = [stamps[inside(stamps, start, stop)] for stamps in times]
    used = [x for x in used if len(x) >= 2]
    if len(used) < 4:
        raise MeasureError(f"too few crossings between {start:.3e} and {stop:.3e} s")
    for j, x in enumerate(used):
        intercept = np.zeros((len(x), len(used)))
        intercept[:, j] = 1
        rows.append(np.column_stack([intercept, x, -np.cos(omega * x) / omega, np.sin(omega * x) / omega]))
        counts.append(np.arange(len(x)))
    solution, *_ = np.linalg.lstsq(np.vstack(rows), np.concatenate(counts).astype(float), rcond=None)
    return complex(solution[-2], solution[-1])


# CLOCKS AND SAMPLERS
def falling_edges(time, value):
    middle = (np.max(value) + np.min(value)) / 2
    high = value >= middle
    index = np.nonzero(high[:-1] & ~high[1:])[0]
    v0, v1 = value[index] - middle, value[index + 1] - middle
    return time[index] + (time[index + 1] - time[index]) * v0 / (v0 - v1)


def clock_skew(time, clocks, start, stop):
    """Each sampler clock's falling edge (the start of evaluation) against
    the mean of all, averaged over the edges inside [start, stop]."""
    edges = [falling_edges(time, clock) for clock in clocks]
    edges = [e[inside(e, start, stop)] for e in edges]
    count = min(len(e) for e in edges)
    if count < 1 or max(len(e) for e in edges) != count:
        raise MeasureError("the sampler clocks do not share their edges")
    edges = np.array([e[:count] for e in edges])
    return (edges - edges.mean(axis=0)).mean(axis=1)


def sampler_offset(time, differential, clock, decision):
    """Input at which a sampler's decision flips under a rising ramp, taken
    from the count of low decisions. A decision is read 5 ns after the
    clock edge that starts its evaluation."""
    starts = falling_edges(time, clock)
    starts = starts[starts + 5e-9 <= time[-1]]
    middle = (np.max(decision) + np.min(decision)) / 2
    high = np.interp(starts + 5e-9, time, decision) > middle
    inputs = np.interp(starts, time, differential)
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("the offset ramp does not rise")
    low = int(np.sum(~high))
    if low == 0 or low == len(high):
        raise MeasureError(f"a sampler never flips between {inputs[0] * 1e3:.1f} and {inputs[-1] * 1e3:.1f} mV")
    return float((inputs[low - 1] + inputs[low]) / 2)


# NETLIST
def tap_wiring(netlist):
    """Mean extracted capacitance on the 44 tap nets of the ring pair,
    couplings counted whole."""
    total = {name: 0.0 for ring in TAPS.values() for pair in ring for name in pair}
    inside_pair = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside_pair = len(words) > 1 and words[1] == "ring_pair"
        elif words[0].lower() == ".ends":
            inside_pair = False
        elif inside_pair and words[0][0] in "cC":
            if len(words) < 4:
                raise MeasureError(f"cannot read the capacitor line {line!r}")
            value = parse_value(words[3])
            for net in words[1:3]:
                if net in total:
                    total[net] += value
    return float(np.mean(list(total.values())))


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower())
    try:
        value = float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    except (AttributeError, ValueError) as error:
        raise MeasureError(f"{text!r} is not a capacitance") from error
    return value


# JITTER
def kappa(frequency, density, impedance, slew, transitions, kelvin=300.15):
    """White-FM jitter of the ring from the cell's .noise: the noise current
    that the outputs see, integrated over one transition into the cell's
    own capacitance, and read as time through the tap's slew.

    frequency, density (V/sqrt(Hz) between the outputs) and impedance (the
    complex differential output impedance) are the .noise and .ac results;
    transitions is the rate of stage transitions (22 f0), whose half sets the
    frequency at which the current and capacitance are read.
    Returns kappa in sqrt(s) and the figures it rests on.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    impedance = np.asarray(impedance, complex)
    if len(frequency) < 2 or not (len(frequency) == len(density) == len(impedance)):
        raise MeasureError("noise and impedance spectra differ in length")
    if not (np.all(np.isfinite(density)) and np.all(np.isfinite(impedance))):
        raise MeasureError("a noise or impedance point is not finite")
    point = transitions / 2
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasureError(f"{point:.3g} Hz lies outside the noise run")
    current = density ** 2 / np.abs(impedance) ** 2
    admittance = 1 / impedance
    capacitance = admittance.imag / (2 * np.pi * frequency)
    log_f = np.log(frequency)
    current_at = float(np.exp(np.interp(np.log(point), log_f, np.log(current))))
    capacitance_at = float(np.interp(np.log(point), log_f, capacitance))
    if not current_at > 0 or not capacitance_at > 0 or not slew > 0:
        raise MeasureError("the cell shows no noise current, capacitance or slew")

    # devices that make no noise would leave the outputs far under kT/C
    total = float(np.sum(0.5 * (density[1:] ** 2 + density[:-1] ** 2) * np.diff(frequency)))
    thermal = BOLTZMANN * kelvin / capacitance_at
    if total < 0.1 * thermal:
        raise MeasureError(f"the cell's output noise is {total / thermal:.3g} of kT/C")
    value = np.sqrt(current_at / 2) / (capacitance_at * slew)
    return float(value), {"noise_current_pa_rthz": np.sqrt(current_at) * 1e12,
                          "cell_capacitance_ff": capacitance_at * 1e15,
                          "noise_over_ktc": total / thermal}


# RUN
def characterise(folder, seed=1):
    """Transistor runs of the core, the samplers and one delay cell at the
    corner and sample of $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in folder.
    Returns the fitted Converter and a dict of the fitted figures."""
    folder = Path(folder)
    try:
        places = {"SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"],
                  "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": ROOT}
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set") from error
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD is not set")

    simulate(folder, [prepare("sweep.sp", folder, places)])
    sweep = measure_sweep(folder / "sweep.txt", vdd)

    (folder / "ring_cell.spice").write_text(schematic_cell("ring_cell"))
    wiring = tap_wiring(places["SIGNOFF_NETLIST"])
    decks = [prepare("offsets.sp", folder, places, {"cm_p": sweep["cm_p"], "cm_n": sweep["cm_n"]}),
             prepare("noise.sp", folder, places,
                     {"ctrl": sweep["ctrl"], "cwire": wiring, "rail": sweep["rail"]})]
    simulate(folder, decks)
    offsets = measure_offsets(folder / "offsets.txt")
    transitions = STATES * (sweep["tuning_p"].c[0] + sweep["tuning_n"].c[0]) / 2
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    jitter, noise = measure_noise(folder, sweep["slew"], transitions, kelvin)

    rings, figures = [], {}
    for ring in "pn":
        tuning = sweep[f"tuning_{ring}"]
        slew_rise, slew_fall = sweep[f"slew_{ring}"]
        threshold = np.concatenate([offsets[ring] / slew_rise, -offsets[ring] / np.abs(slew_fall)])
        skew = np.tile(sweep[f"skew_{ring}"], 2)
        crossing = sweep[f"phase_{ring}"] / tuning.c[0]
        errors = crossing + threshold - skew
        rings.append(Ring(tuning, errors))
        figures.update({
            f"f{ring}0_mhz": tuning.c[0] / 1e6,
            f"kvco_{ring}_mhz_per_v": tuning.c[1] / 1e6,
            f"kdd_{ring}_mhz_per_v": tuning.kdd / 1e6,
            f"kdd_{ring}_quadrature_mhz_per_v": sweep[f"ripple_{ring}"].imag / 1e6,
            f"fit_residual_{ring}_khz": sweep[f"residual_{ring}"] / 1e3,
            f"threshold_error_{ring}_rms_ps": rms(errors) * 1e12,
            f"crossing_error_{ring}_rms_ps": rms(crossing) * 1e12,
            f"offset_timing_{ring}_rms_ps": rms(threshold) * 1e12,
            f"clock_skew_{ring}_rms_ps": rms(sweep[f"skew_{ring}"]) * 1e12,
        })
    figures.update({
        "sampler_offset_rms_mv": rms(np.concatenate([offsets["p"], offsets["n"]])) * 1e3,
        "kappa_noise_estimate": jitter,
        "tap_slew_v_per_ns": sweep["slew"] / 1e9,
        "tap_wiring_ff": wiring * 1e15,
        "control_v": sweep["ctrl"],
        "rail_v": sweep["rail"],
        "rail_ripple_db": 20 * np.log10(abs(sweep["rail_ripple"])),
        **noise,
    })
    write_tuning(folder / "tuning.txt", sweep, rings)
    return Converter(rings[0], rings[1], jitter, seed), figures


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def schematic_cell(name):
    """One subcircuit of spice/ring_pair.spice, which the extracted pair
    no longer holds."""
    text = (ROOT / "spice" / "ring_pair.spice").read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError(f"spice/ring_pair.spice has no subcircuit {name}")
    return match.group(0) + "\n"


def measure_sweep(path, vdd):
    taps = [name for ring in TAPS.values() for pair in ring for name in pair]
    time, wave = read_wrdata(path, ["input", "source", "rail", "ctrlp", "ctrln", *taps,
                                    *CLOCKS["p"], *CLOCKS["n"]])
    return analyse_sweep(time, wave, vdd)


def analyse_sweep(time, wave, vdd):
    """Tuning curves, supply slopes, boundary timing, slews, clock skew and
    the bias levels that the other decks take, from the sweep deck."""
    clocks = CLOCKS["p"] + CLOCKS["n"]
    windows = plateaus(time, wave["input"], wave["source"])
    level = [float(np.mean(wave["input"][inside(time, *w)])) for w in windows]
    source = [float(np.mean(wave["source"][inside(time, *w)])) for w in windows]
    base = [k for k, w in enumerate(windows) if abs(level[k]) < 1e-6 and abs(source[k] - vdd) < 1e-6]
    plain = [k for k in range(len(windows)) if abs(source[k] - vdd) < 1e-6]
    if len(base) != 1:
        raise MeasureError(f"{len(base)} zero-input windows at the corner's supply")
    base = base[0]
    ripple = ripple_window(time, wave["input"], wave["source"], vdd)
    supply = phasor(time, wave["source"], *ripple)
    result = {"levels": [level[k] for k in plain],
              "rail": float(np.mean(wave["rail"][inside(time, *windows[base])])),
              "rail_ripple": phasor(time, wave["rail"], *ripple) / supply}
    for ring in "pn":
        times, slopes, levels = boundaries(time, wave, ring)
        f = [frequency(times, *w) for w in windows]
        sensitivity = frequency_ripple(times, *ripple) / supply
        # The model's supply term is real, so it takes the whole magnitude,
        # signed by the in-phase part; at tt and fast_hot the rings lag the ripple
        # by about 55 degrees, at slow_cold hardly at all.
        kdd = math.copysign(abs(sensitivity), sensitivity.real)
        tuning, residual = fit_tuning([level[k] for k in plain], [f[k] for k in plain], kdd, vdd)
        phases = [phase_errors(times, *windows[k]) for k in plain]
        phases = [p for p in phases if p is not None]
        if not phases:
            raise MeasureError(f"no window holds a whole period of ring_{ring}")
        phases = np.mean(phases, axis=0)
        zero = [inside(t, *windows[base]) for t in times]
        rise = np.array([np.mean(slopes[j][zero[j]]) for j in range(STAGES)])
        fall = np.array([np.mean(slopes[j][zero[j]]) for j in range(STAGES, STATES)])
        if not (np.all(rise > 0) and np.all(fall < 0)):
            raise MeasureError(f"a tap of ring_{ring} has no slew at zero input")
        crossing = np.concatenate([levels[j][zero[j]] for j in range(STATES)])
        result.update({
            f"tuning_{ring}": tuning, f"residual_{ring}": residual, f"phase_{ring}": phases,
            f"ripple_{ring}": sensitivity,
            f"slew_{ring}": (rise, fall), f"cm_{ring}": float(np.mean(crossing)),
            f"frequencies_{ring}": [f[k] for k in plain],
            f"skew_{ring}": None,
        })
    if result["tuning_p"].c[1] - result["tuning_n"].c[1] <= 0:
        raise MeasureError("fp - fn does not rise with the input")
    skew = clock_skew(time, [wave[c] for c in clocks], *windows[base])
    result["skew_p"], result["skew_n"] = skew[:STAGES], skew[STAGES:]
    slews = np.concatenate([np.abs(np.concatenate(result[f"slew_{ring}"])) for ring in "pn"])
    result["slew"] = float(np.mean(slews))
    pick = inside(time, *windows[base])
    result["ctrl"] = float(np.mean(np.concatenate([wave["ctrlp"][pick], wave["ctrln"][pick]])))
    return result


def measure_offsets(path):
    clocks = CLOCKS["p"] + CLOCKS["n"]
    decisions = DECISIONS["p"] + DECISIONS["n"]
    time, wave = read_wrdata(path, ["input_p", "input_n", *clocks, *decisions])
    result = {}
    for ring in "pn":
        result[ring] = np.array([sampler_offset(time, wave[f"input_{ring}"], wave[clock], wave[decision])
                                 for clock, decision in zip(CLOCKS[ring], DECISIONS[ring])])
    return result


def read_spectrum(path, names):
    """Columns of a wrdata file of an .ac or .noise run, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not a row of numbers") from error
    if header[:1] != ["frequency"] or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} is not a spectrum with one column a name")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return data[:, 0], {name: data[:, header.index(name)] for name in names}


def measure_noise(folder, slew, transitions, kelvin):
    frequency, impedance = read_spectrum(folder / "impedance.txt", ["z_real", "z_imag"])
    noise_frequency, noise = read_spectrum(folder / "noise.txt", ["density"])
    if len(frequency) != len(noise_frequency) or np.any(np.abs(frequency / noise_frequency - 1) > 1e-6):
        raise MeasureError("the noise and impedance runs differ in frequency")
    return kappa(frequency, noise["density"], impedance["z_real"] + 1j * impedance["z_imag"],
                 slew, transitions, kelvin)


def write_tuning(path, sweep, rings):
    """Measured levels and frequencies with the fitted curves, for the datasheet."""
    p, n = rings
    with open(path, "w") as handle:
        handle.write("# ring_p: c0 c1 c2 c3 (Hz, Hz/V, Hz/V2, Hz/V3) kdd (Hz/V) vdd0 (V)\n")
        handle.write("# " + " ".join(f"{c:.6e}" for c in (*p.tuning.c, p.tuning.kdd, p.tuning.vdd0)) + "\n")
        handle.write("# ring_n: c0 c1 c2 c3 kdd vdd0\n")
        handle.write("# " + " ".join(f"{c:.6e}" for c in (*n.tuning.c, n.tuning.kdd, n.tuning.vdd0)) + "\n")
        handle.write("input_v fp_hz fn_hz fp_fit_hz fn_fit_hz\n")
        for v, fp, fn in zip(sweep["levels"], sweep["frequencies_p"], sweep["frequencies_n"]):
            handle.write(f"{v:.6f} {fp:.6e} {fn:.6e} {p.tuning.frequency(v):.6e} {n.tuning.frequency(v):.6e}\n")
        handle.write("# boundary errors (s), ring_p then ring_n, boundary 0 to 21\n")
        for ring in rings:
            handle.write("# " + " ".join(f"{e:.4e}" for e in ring.errors) + "\n")
