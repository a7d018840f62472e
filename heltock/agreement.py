import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from heltock import RATIO, dsp, word_from_counts
from heltock.waves import MeasureError, read_wrdata, rising_crossings

ROOT = Path(__file__).resolve().parents[1]
INPUTS = (-0.36, -0.18, 0.0, 0.18, 0.36)   # V differential
FULL_SCALE = 0.4                            # V differential peak
STOP = "1.3u"                               # about 100 clocks after SETTLED
SETTLED = 0.25e-6                           # first clock of the mean
TESTS = [f"test_p{k}" for k in range(dsp.TAPS)] + [f"test_n{k}" for k in range(dsp.TAPS)]


def tag(vin):
    return f"{'m' if vin < 0 else 'p'}{abs(vin):.2f}".replace(".", "")


# DECK
def inline(path):
    """A deck file with its .include lines replaced by the files' text."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            lines.append(inline(Path(path).parent / match.group(1)))
        else:
            lines.append(line)
    return "\n".join(lines)


def substitute(text, old, new):
    if text.count(old) != 1:
        raise MeasureError(f"whole deck: expected one '{old}'")
    return text.replace(old, new)


def deck(vin, header, netlist):
    """The whole bench's deck at another input and length, with the corner's
    header and netlist."""
    title, body = (ROOT / "benches/whole.sp").read_text().split("\n", 1)
    body = substitute(body, ".include common/harness.spice", inline(ROOT / "benches/common/harness.spice"))
    body = substitute(body, ".param vin = 0.2", f".param vin = {vin}")
    body = substitute(body, ".tran 100p 1.65u", f".tran 100p {STOP}")
    body = substitute(body, ".control", ".control\nset num_threads=1")
    body = body.replace("$ROOT", str(ROOT))
    return f"{title} at {vin} V\n.include {header}\n.include {netlist}\n{body}"


# MEASURE
def phases(time, wave, clock, vdd):
    """Both rings' captured phases as the logic's rising edges see them."""
    edges = rising_crossings(time, clock - vdd / 2)
    if len(edges) < 10:
        raise MeasureError("too few logic clock edges")
    weights = 1 << np.arange(dsp.TAPS)
    result = []
    for ring in ("p", "n"):
        bits = np.array([np.interp(edges - 1e-9, time, wave[f"test_{ring}{k}"]) > 0.5
                         for k in range(dsp.TAPS)])
        taps = weights @ bits
        result.append(np.array([dsp.decode(t) for t in taps]))
    return edges, result[0], result[1]


def mean_count(path, vdd, start=SETTLED):
    """Mean differential count d a sample from the logic's test outputs."""
    time, wave = read_wrdata(path, ["clk_logic", *TESTS])
    edges, phase_p, phase_n = phases(time, wave, wave["clk_logic"], vdd)
    keep = edges[1:] >= start
    step_p = np.mod(np.diff(phase_p), dsp.STATES)[keep]
    step_n = np.mod(np.diff(phase_n), dsp.STATES)[keep]
    if len(step_p) < 2 * RATIO:
        raise MeasureError(f"only {len(step_p)} settled clocks")
    return float(np.mean(step_p - step_n))


def worst_error(circuit, model, span):
    """Worst absolute difference of the mean codes, % of the model's span."""
    circuit, model = np.asarray(circuit, float), np.asarray(model, float)
    if circuit.shape != model.shape or circuit.size == 0 or not np.all(np.isfinite(circuit - model)):
        raise MeasureError("mean codes do not pair up")
    if not span > 0:
        raise MeasureError("model span is not positive")
    return float(np.max(np.abs(circuit - model)) / span * 100)


# BENCH
def start(folder, vin, header, netlist):
    work = Path(folder) / f"vin_{tag(vin)}"
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(deck(vin, header, netlist))
    with open(work / "run.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)


def finish(folder, vin, job):
    from heltock.characterise import run_failure

    failure = run_failure(f"ngspice at {vin} V", job.wait(), Path(folder) / f"vin_{tag(vin)}" / "run.log")
    if failure:
        raise MeasureError(failure)


def run(folder, header, netlist, vdd):
    from heltock import characterise

    # five whole-circuit runs side by side, and the model at the same corner
    jobs = {}
    try:
        for vin in INPUTS:
            jobs[vin] = start(folder, vin, header, netlist)
        model_folder = Path(folder) / "model"
        model_folder.mkdir(parents=True, exist_ok=True)
        converter = characterise.characterise(model_folder)[0]
        for vin, job in jobs.items():
            finish(folder, vin, job)
    finally:
        for job in jobs.values():
            if job.poll() is None:
                job.kill()
                job.wait()

    figures, circuit, model = {}, [], []
    for vin in INPUTS:
        counts = mean_count(Path(folder) / f"vin_{tag(vin)}" / "whole.txt", vdd)
        circuit.append(word_from_counts(counts))
        model.append(float(converter.mean_code(vin)))
        figures[f"code_{tag(vin)}_lsb"] = circuit[-1]
        figures[f"model_{tag(vin)}_lsb"] = model[-1]
    span = float(converter.mean_code(FULL_SCALE) - converter.mean_code(-FULL_SCALE))
    figures["span_lsb"] = span
    figures["error_pct_fs"] = worst_error(circuit, model, span)
    return figures


def main():
    try:
        figures = run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      float(os.environ["SIGNOFF_VDD"]))
    except (MeasureError, KeyError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
