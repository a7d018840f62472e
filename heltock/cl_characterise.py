import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from heltock import dsp, loop
from heltock.agreement import inline
from heltock.characterise import run_failure
from heltock.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ("cl_gm", "cl_dac", "cl_node", "cl_retime", "cl_dac_noise", "cl_gm_noise")
LEVELS = ("m60", "m40", "m30", "m20", "m10", "0", "p10", "p20", "p30", "p40", "p60")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


# DECKS
def deck(bench, header, netlist):
    """A block bench with the corner's header and netlist, one thread."""
    title, body = inline(ROOT / "benches" / f"{bench}.sp").split("\n", 1)
    if ".control" not in body:
        raise MeasureError(f"{bench}.sp has no .control section")
    body = body.replace(".control", ".control\nset num_threads=1", 1).replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def figures_of(log):
    """Every 'name = number' line of a run's log; a name printed twice with
    two values, or a value that is not a number, fails."""
    figures = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise MeasureError(f"{Path(log).name}: {name} = {text} is not a number") from error
        if not math.isfinite(value):
            raise MeasureError(f"{Path(log).name}: {name} is {text}")
        if name in figures and figures[name] != value:
            raise MeasureError(f"{Path(log).name}: {name} printed as {figures[name]} and {value}")
        figures[name] = value
    return figures


def run_all(folder, header, netlist, benches=BENCHES):
    """The block benches side by side, one folder and one thread each."""
    folder = Path(folder)
    jobs = {}
    try:
        for bench in benches:
            work = folder / bench
            work.mkdir(parents=True, exist_ok=True)
            init = Path(os.environ.get("SIGNOFF_DIR", ".")) / ".spiceinit"
            if init.is_file():
                shutil.copy(init, work / ".spiceinit")
            (work / "run.sp").write_text(deck(bench, header, netlist))
            with open(work / "run.log", "w") as log:
                jobs[bench] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work,
                                               stdout=log, stderr=subprocess.STDOUT)
        failures = []
        for bench, job in jobs.items():
            failure = run_failure(bench, job.wait(), folder / bench / "run.log")
            if failure:
                failures.append(failure)
        if failures:
            raise MeasureError("; ".join(failures))
    finally:
        for job in jobs.values():
            if job.poll() is None:
                job.kill()
                job.wait()
    return {bench: figures_of(folder / bench / "run.log") for bench in benches}


# FIGURES TO BLOCKS
def need(figures, bench, name):
    try:
        return figures[bench][name]
    except KeyError as error:
        raise MeasureError(f"{bench} printed no {name}") from error


def curves(figures):
    """Both rings' frequency against v1, from loop_gm's staircase."""
    points = {ring: [] for ring in "pn"}
    for level in LEVELS:
        v1 = 0.0 if level == "0" else (1 if level[0] == "p" else -1) * float(level[1:]) * 1e-3
        for ring in "pn":
            points[ring].append((v1, need(figures, "cl_gm", f"f{ring}_mhz_{level}") * 1e6))
    return np.array(points["p"]), np.array(points["n"])


def units(figures):
    """Mean unit current and each unit's relative error, both positions averaged."""
    currents = np.array([(need(figures, "cl_dac", f"unit{k}_sp_ua") + need(figures, "cl_dac", f"unit{k}_sn_ua")) / 2
                         for k in range(dsp.TAPS)]) * 1e-6
    mean = float(np.mean(currents))
    if not mean > 0:
        raise MeasureError("the DAC's units carry no current")
    return mean, currents / mean - 1


def loop_delay(figures):
    """Sampling edge to the DAC's current: the later retimed edge and the
    DAC's slowest switching."""
    retime = max(need(figures, "cl_retime", f"r{ring}_{edge}_delay_ns") for ring in "pn" for edge in ("rise", "fall"))
    return retime * 1e-9 + need(figures, "cl_dac", "delay_max_ps") * 1e-12


def blocks(figures, kelvin):
    """The loop model's blocks from the block benches at one corner and
    sample. The benches' differential noise currents are split evenly
    between the two summing nodes."""
    i_u, unit_error = units(figures)
    curve_p, curve_n = curves(figures)
    return loop.Blocks(
        fs=100e6, i_u=i_u, unit_error=unit_error, cm_error=np.zeros(2),
        r_in=need(figures, "cl_node", "rin_kohm") * 1e3,
        r_z=need(figures, "cl_node", "rz_kohm") * 1e3,
        c=need(figures, "cl_node", "c_pf") * 1e-12,
        curve_p=curve_p, curve_n=curve_n,
        delay=loop_delay(figures),
        r_settle=need(figures, "cl_node", "settle_ohm"),
        temperature=kelvin,
        dac_noise=need(figures, "cl_dac_noise", "dac_noise_pa") * 1e-12 / math.sqrt(2),
        cm_noise=need(figures, "cl_dac_noise", "cm_noise_pa") * 1e-12 / math.sqrt(2),
        gm_noise=need(figures, "cl_gm_noise", "noise_nv_per_rthz_1mhz") * 1e-9)


def characterise(folder, header, netlist):
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    return blocks(run_all(folder, header, netlist), kelvin)
