import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from heltock import STATES, cl_dsp, dsp
from heltock.agreement import inline, substitute, tag, worst_error  # noqa: F401
from heltock.cl_characterise import figures_of
from heltock.waves import MeasureError, read_wrdata, rising_crossings

ROOT = Path(__file__).resolve().parents[1]
INPUTS = (-0.36, -0.18, 0.0, 0.18, 0.36)   # V differential
FULL_SCALE = 0.4                            # V differential peak
SETTLED = 0.2e-6                            # first clock of the mean
LEAST_CLOCKS = 90
REGISTERS = [f"rp{k}" for k in range(dsp.TAPS)] + [f"rn{k}" for k in range(dsp.TAPS)]
LOCK_LOW, LOCK_HIGH = 1, STATES // 2 - 1    # phase difference in lock


# MEASURE
def registered(time, wave, vdd, names=REGISTERS, clock="clk_logic"):
    """Retimed taps of both rings as the logic's rising edges take them, and
    the edges' times."""
    edges = rising_crossings(time, wave[clock] - vdd / 2)
    if len(edges) < 10:
        raise MeasureError("too few logic clock edges")
    weights = 1 << np.arange(dsp.TAPS)
    words = []
    for ring in (names[:dsp.TAPS], names[dsp.TAPS:]):
        bits = np.array([np.interp(edges - 0.2e-9, time, wave[name]) > vdd / 2 for name in ring])
        words.append(weights @ bits)
    return edges, words[0], words[1]


def counts(taps_p, taps_n):
    """XOR count c a clock: the taps in which exactly one ring is high."""
    return np.array([cl_dsp.popcount(int(p) ^ int(n)) for p, n in zip(taps_p, taps_n)])


def differences(taps_p, taps_n):
    """Phase difference (phase_p - phase_n) mod 22 a clock, from the decoded taps."""
    return np.array([cl_dsp.separation(dsp.decode(p), dsp.decode(n)) for p, n in zip(taps_p, taps_n)])


def settled_window(edges, start=SETTLED, least=LEAST_CLOCKS):
    keep = edges >= start
    if np.count_nonzero(keep) < least:
        raise MeasureError(f"only {np.count_nonzero(keep)} clocks after {start * 1e9:.0f} ns")
    return keep


def lock_figures(path, vdd, start=SETTLED):
    """Mean count and the clocks out of lock after start."""
    time, wave = read_wrdata(path, ["clk_logic", *REGISTERS])
    edges, taps_p, taps_n = registered(time, wave, vdd)
    keep = settled_window(edges, start)
    count = counts(taps_p, taps_n)[keep]
    difference = differences(taps_p, taps_n)[keep]
    unlocked = int(np.count_nonzero((difference < LOCK_LOW) | (difference > LOCK_HIGH)))
    return float(np.mean(count)), unlocked, int(count.size)


def lock_time(edges, difference, hold=LEAST_CLOCKS):
    """Time of the first clock from which the phase difference stays in lock
    to the end of the run, at least hold clocks."""
    inside = (difference >= LOCK_LOW) & (difference <= LOCK_HIGH)
    if not inside[-1]:
        raise MeasureError("the loop is out of lock at the end of the run")
    outside = np.flatnonzero(~inside)
    first = 0 if outside.size == 0 else outside[-1] + 1
    if inside.size - first < hold:
        raise MeasureError(f"in lock for only {inside.size - first} clocks at the end")
    return float(edges[first])


def code_of_count(count, word_per_count):
    """Mean word for a mean XOR count, by the logic's DC gain about 5.5."""
    return (count - STATES / 4) * word_per_count


# DECK
def deck(vin, header, netlist):
    """The closed-loop whole bench at another input, with the corner's header
    and netlist."""
    title, body = (ROOT / "benches/whole_cl.sp").read_text().split("\n", 1)
    body = substitute(body, ".include common/harness_cl.spice", inline(ROOT / "benches/common/harness_cl.spice"))
    body = substitute(body, ".param vin = 0", f".param vin = {vin}")
    body = substitute(body, ".control", ".control\nset num_threads=1")
    body = body.replace("$ROOT", str(ROOT))
    return f"{title} at {vin} V\n.include {header}\n.include {netlist}\n{body}"


def start(folder, vin, header, netlist):
    work = Path(folder) / f"vin_{tag(vin)}"
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(deck(vin, header, netlist))
    with open(work / "run.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)


def power(log):
    try:
        return figures_of(log)["analog_power_mw"]
    except KeyError as error:
        raise MeasureError(f"no analog_power_mw line in {log}") from error


# BENCH
def run(folder, header, netlist, vdd):
    from heltock import cl_characterise, loop
    from heltock.characterise import run_failure

    jobs = {}
    try:
        for vin in INPUTS:
            jobs[vin] = start(folder, vin, header, netlist)
        blocks = cl_characterise.characterise(Path(folder) / "blocks", header, netlist)
        for vin, job in jobs.items():
            failure = run_failure(f"ngspice at {vin} V", job.wait(), Path(folder) / f"vin_{tag(vin)}" / "run.log")
            if failure:
                raise MeasureError(failure)
    finally:
        for job in jobs.values():
            if job.poll() is None:
                job.kill()
                job.wait()

    figures, circuit, model, unlocked = {}, [], [], 0
    for vin in INPUTS:
        work = Path(folder) / f"vin_{tag(vin)}"
        count, outside, _ = lock_figures(work / "whole_cl.txt", vdd)
        circuit.append(code_of_count(count, cl_dsp.WORD_PER_COUNT))
        model.append(float(loop.mean_code(blocks, vin)))
        unlocked += outside
        figures[f"count_{tag(vin)}"] = count
        figures[f"code_{tag(vin)}_lsb"] = circuit[-1]
        figures[f"model_{tag(vin)}_lsb"] = model[-1]
    # Full scale from the outer inputs, because words at +-0.4 V can be flagged.
    span = (model[-1] - model[0]) * FULL_SCALE / INPUTS[-1]
    figures["span_lsb"] = span
    figures["error_pct_fs"] = worst_error(circuit, model, span)
    figures["unlocked_clocks"] = unlocked
    figures["analog_power_mw"] = power(Path(folder) / f"vin_{tag(0.0)}" / "run.log")
    return figures


def main():
    try:
        figures = run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      float(os.environ["SIGNOFF_VDD"]))
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"cl_whole: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
