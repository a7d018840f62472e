import math
import os
import sys
from pathlib import Path

from heltock import cl_characterise, loop
from heltock.waves import MeasureError


def measure(folder, header, netlist):
    blocks = cl_characterise.characterise(Path(folder) / "blocks", header, netlist)
    crossing, margin = loop.phase_margin(blocks)
    excursion = loop.excursion(blocks)
    over = loop.over_range(blocks)
    sweep = loop.sweep_f0(blocks, loop.CORNER_F0)
    figures = {
        "sndr_db": loop.sndr(blocks),
        "sndr_quiet_db": loop.sndr(blocks.quiet()),
        "excursion_dc_states": max(excursion["+0.4 V DC"], excursion["-0.4 V DC"]),
        "excursion_tone_states": excursion["0 dBFS tone"],
        "over_range_words": over.total,
        "over_range_flagged_words": sum(over.flagged.values()),
        "crossing_mhz": crossing / 1e6,
        "phase_margin_deg": margin,
        "kv_mhz_per_v": blocks.kv / 1e6,
        "f0_mhz": blocks.f0 / 1e6,
        "leak_mhz": 1 / (2 * math.pi * blocks.r_in * blocks.c) / 1e6,
        "rin_iu_mv": blocks.r_in * blocks.i_u * 1e3,
        "delay_ns": blocks.delay * 1e9,
        "unit_error_max_pct": float(abs(blocks.unit_error).max() * 100),
        "sndr_f0_sweep_min_db": min(value for _, value in sweep),
    }
    for f0, value in sweep:
        figures[f"sndr_f0_{f0 / 1e6:.1f}_mhz_db".replace(".", "p")] = value
    return figures


def main():
    try:
        figures = measure(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"cl_model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
