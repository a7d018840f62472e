import math

import numpy as np
import pytest

from heltock import cl_characterise
from heltock.waves import MeasureError


def bench_figures():
    gm = {}
    for level in cl_characterise.LEVELS:
        v1 = 0.0 if level == "0" else (1 if level[0] == "p" else -1) * float(level[1:]) * 1e-3
        gm[f"fp_mhz_{level}"] = 44 + 240 * v1
        gm[f"fn_mhz_{level}"] = 44 - 240 * v1
    dac = {f"unit{k}_{side}_ua": 2.0 * (1.01 if k == 3 else 1.0) for k in range(11) for side in ("sp", "sn")}
    dac["delay_max_ps"] = 300
    retime = {f"r{ring}_{edge}_delay_ns": 3.0 + (0.5 if (ring, edge) == ("n", "fall") else 0.0)
              for ring in "pn" for edge in ("rise", "fall")}
    node = {"rin_kohm": 28, "rz_kohm": 1.8, "c_pf": 26, "settle_ohm": 180}
    noise = {"dac_noise_pa": 2.0, "cm_noise_pa": 1.0}
    return {"cl_gm": gm, "cl_dac": dac, "cl_retime": retime, "cl_node": node,
            "cl_dac_noise": noise, "cl_gm_noise": {"noise_nv_per_rthz_1mhz": 20}}


def test_figures_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nkv_mhz_per_v = 480.5\nnoise here\nf0_mhz = 4.4e1\nf0_mhz = 44\n")
    assert cl_characterise.figures_of(log) == {"kv_mhz_per_v": 480.5, "f0_mhz": 44.0}


@pytest.mark.parametrize("text", ["f0_mhz = 44\nf0_mhz = 45\n", "f0_mhz = nan\n", "f0_mhz = 4x4\n"])
def test_garbled_figures_fail(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        cl_characterise.figures_of(log)


def test_blocks_from_figures():
    blocks = cl_characterise.blocks(bench_figures(), 300.15)
    assert blocks.kv == pytest.approx(480e6, rel=1e-6)
    assert blocks.f0 == pytest.approx(44e6)
    assert blocks.i_u == pytest.approx(2.0 * (1 + 0.01 / 11) * 1e-6)
    assert np.argmax(blocks.unit_error) == 3
    assert blocks.delay == pytest.approx(3.8e-9)
    assert blocks.c == pytest.approx(26e-12)
    assert blocks.dac_noise == pytest.approx(2e-12 / math.sqrt(2))


def test_curve_sign_follows_the_level_name():
    curve_p, curve_n = cl_characterise.curves(bench_figures())
    assert curve_p[0, 0] == pytest.approx(-0.06)
    assert curve_p[0, 1] < curve_p[-1, 1]
    assert curve_n[0, 1] > curve_n[-1, 1]


def test_missing_figure_fails():
    figures = bench_figures()
    del figures["cl_gm"]["fn_mhz_p30"]
    with pytest.raises(MeasureError):
        cl_characterise.blocks(figures, 300.15)


def test_dead_dac_fails():
    figures = bench_figures()
    for name in figures["cl_dac"]:
        if name.startswith("unit"):
            figures["cl_dac"][name] = 0.0
    with pytest.raises(MeasureError):
        cl_characterise.blocks(figures, 300.15)
