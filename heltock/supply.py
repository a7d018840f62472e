import os
import sys

import numpy as np

from heltock.waves import MeasureError, centred_mean, read_wrdata, run_post

# Edges of the supply bench, in seconds: the supply steps up, back, down and
# back, then a bench source adds 0.3 mA to the rail and removes it. Every segment
# runs to the next edge, and the last one to STOP.
SUPPLY_EDGES = [300e-9, 800e-9, 1300e-9, 1800e-9]
LOAD_EDGES = [2300e-9, 2800e-9]
STOP = 3400e-9
LATE = 300e-9      # settling is judged this long after an edge
SMOOTH = 10e-9     # centred mean against the rings' ripple
FINAL = 50e-9      # last part of a segment taken as its final value
BAND = 0.5e-3      # V, settling band


# LOOP GAIN
def crossing(frequency, magnitude, phase):
    """Unity-gain frequency and phase margin of a loop gain.

    phase is in degrees, near 0 at low frequency for negative feedback.
    """
    if len(frequency) < 2:
        raise MeasureError("the loop gain has fewer than two points")
    if not np.all(magnitude > 0):
        raise MeasureError("the loop gain has a zero or negative magnitude")
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain starts at {magnitude[0]:.3g}, not above 1")
    unwrapped = np.degrees(np.unwrap(np.radians(phase)))
    if abs(unwrapped[0]) >= 90:
        raise MeasureError(f"the loop gain starts at {unwrapped[0]:.1f} degrees, not near 0")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls to 1")
    k = below[0]
    level = np.log(magnitude[k - 1:k + 1])
    where = np.log(frequency[k - 1:k + 1])
    share = level[0] / (level[0] - level[1])
    unity = float(np.exp(where[0] + share * (where[1] - where[0])))
    at_unity = unwrapped[k - 1] + share * (unwrapped[k] - unwrapped[k - 1])
    return unity, 180.0 + at_unity


def loop_figures(low, high):
    """Crossings and margins of the two loads; the margin row takes the worse."""
    unity_low, margin_low = crossing(*low)
    unity_high, margin_high = crossing(*high)
    return {
        "crossing_low_mhz": unity_low / 1e6,
        "crossing_high_mhz": unity_high / 1e6,
        "phase_margin_low_deg": margin_low,
        "phase_margin_high_deg": margin_high,
        "phase_margin_deg": min(margin_low, margin_high),
    }


# STEP RESPONSES
def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:.3e} and {stop:.3e} s")
    return float(np.mean(value[inside]))


def step(time, value, edge, stop):
    """Kick, error LATE after the edge and settling time of one segment.

    The level before the edge and the final level are means over FINAL.
    """
    if time[0] > edge - FINAL or time[-1] < stop:
        raise MeasureError(f"the waveform does not cover {edge:.3e} to {stop:.3e} s")
    if stop - edge <= LATE + FINAL:
        raise MeasureError("a segment is too short to judge its settling")
    before = window_mean(time, value, edge - FINAL, edge)
    final = window_mean(time, value, stop - FINAL, stop)
    inside = (time >= edge) & (time < stop)
    kick = float(np.max(np.abs(value[inside] - before)))
    mean = centred_mean(time, value, SMOOTH)
    late = float(abs(np.interp(edge + LATE, time, mean) - final))
    judged = inside & (time <= stop - SMOOTH / 2)   # the mean stays inside the segment
    outside = np.nonzero(judged & (np.abs(mean - final) > BAND))[0]
    settle = float(time[outside[-1]] - edge) if len(outside) else 0.0
    return {"kick": kick, "late": late, "settle": settle, "final": final}


def step_figures(time, rail, load, step_load):
    edges = SUPPLY_EDGES + LOAD_EDGES
    stops = edges[1:] + [STOP]
    steps = [step(time, rail, edge, stop) for edge, stop in zip(edges, stops)]
    supply, loads = steps[:len(SUPPLY_EDGES)], steps[len(SUPPLY_EDGES):]

    # supply up, back, down, back: the shifts are taken against the base
    # segment that follows each stepped one
    shift_up = supply[0]["final"] - supply[1]["final"]
    shift_down = supply[2]["final"] - supply[3]["final"]

    zero_input = window_mean(time, load, SUPPLY_EDGES[-1], LOAD_EDGES[0])
    stepped = window_mean(time, step_load, LOAD_EDGES[0] + LATE, LOAD_EDGES[1])
    idle = window_mean(time, step_load, SUPPLY_EDGES[-1], LOAD_EDGES[0])
    return {
        "vring_v": supply[1]["final"],
        "kick_mv": max(s["kick"] for s in supply) * 1e3,
        "settle_mv": max(s["late"] for s in supply) * 1e3,
        "settle_ns": max(s["settle"] for s in supply) * 1e9,
        "shift_up_mv": shift_up * 1e3,
        "shift_down_mv": shift_down * 1e3,
        "vring_shift_mv": max(abs(shift_up), abs(shift_down)) * 1e3,
        "load_kick_mv": max(s["kick"] for s in loads) * 1e3,
        "load_settle_mv": max(s["late"] for s in loads) * 1e3,
        "load_settle_ns": max(s["settle"] for s in loads) * 1e9,
        "load_zero_ma": zero_input * 1e3,
        "load_step_ma": (stepped - idle) * 1e3,
    }


def measure(folder):
    low = read_wrdata(os.path.join(folder, "supply_loop_low.txt"), ["mag_low", "phase_low"], "frequency")
    high = read_wrdata(os.path.join(folder, "supply_loop_high.txt"), ["mag_high", "phase_high"], "frequency")
    figures = loop_figures((low[0], low[1]["mag_low"], low[1]["phase_low"]),
                           (high[0], high[1]["mag_high"], high[1]["phase_high"]))
    time, wave = read_wrdata(os.path.join(folder, "supply_steps.txt"), ["rail", "load", "step_load"])
    figures.update(step_figures(time, wave["rail"], wave["load"], wave["step_load"]))
    return figures


if __name__ == "__main__":
    sys.exit(run_post("supply", measure, None, sys.argv[1:], whole_folder=True))
