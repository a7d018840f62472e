import math
import sys

from heltock.waves import MeasureError, frequency, parse_window, read_wrdata, run_post

# Windows of the psr bench: base supply and the two stepped supplies at zero
# input, +50 mV and -50 mV differential input at the base supply, then base
# and stepped supplies again at +20 mV and at +0.36 V.
WINDOWS = ["100n:200n", "250n:350n", "400n:500n", "550n:650n", "700n:800n",
           "900n:1000n", "1050n:1150n", "1200n:1300n",
           "1450n:1550n", "1600n:1700n", "1750n:1850n"]
STEP = 0.09       # V
KDIFF_INPUT = 0.1  # V between the two Kdiff segments
CEILING_DB = 120.0


def rejection(base, stepped, plus, minus):
    """Supply rejection from (fp, fn) pairs in Hz.

    base and each entry of stepped are at one input; plus and minus are at
    +-50 mV differential input at the base supply.
    """
    kdiff = ((plus[0] - plus[1]) - (minus[0] - minus[1])) / KDIFF_INPUT
    if kdiff <= 0:
        raise MeasureError(f"differential gain {kdiff / 1e6:.3g} MHz/V is not positive")
    worst = None
    for fp, fn in stepped:
        shift_p, shift_n = fp - base[0], fn - base[1]
        common = (shift_p + shift_n) / 2
        differential = abs(shift_p - shift_n)
        referred = differential / kdiff
        db = CEILING_DB if referred == 0 else min(CEILING_DB, 20 * math.log10(STEP / referred))
        ratio = differential / abs(common) if common else float("inf")
        if worst is None or db < worst["rejection_db"]:
            worst = {"rejection_db": db, "common_shift_mhz": abs(common) / 1e6,
                     "mismatch_pct": ratio * 100, "input_referred_mv": referred * 1e3,
                     "shift_ratio": ratio}
    worst["kdiff_mhz_per_v"] = kdiff / 1e6
    return worst


def measure(path, *windows):
    windows = [parse_window(w) for w in (windows or WINDOWS)]
    if len(windows) != 11:
        raise MeasureError("the psr bench has eleven segments")
    time, wave = read_wrdata(path, ["tap_p", "tap_n"])
    pairs = [tuple(frequency(time, wave[tap], *w, least=2) for tap in ("tap_p", "tap_n"))
             for w in windows]

    zero = rejection(pairs[0], pairs[1:3], pairs[3], pairs[4])
    offset = rejection(pairs[5], pairs[6:8], pairs[3], pairs[4])
    full = rejection(pairs[8], pairs[9:11], pairs[3], pairs[4])
    worst = min(zero, offset, key=lambda figures: figures["rejection_db"])
    figures = {name: value for name, value in worst.items() if name != "shift_ratio"}

    figures.update({
        "rejection_zero_db": zero["rejection_db"],
        "rejection_offset_db": offset["rejection_db"],
        "rejection_fs_db": full["rejection_db"],
        "input_referred_fs_mv": full["input_referred_mv"],
        "common_shift_fs_mhz": full["common_shift_mhz"],
        "shift_ratio_zero": zero["shift_ratio"],
        "shift_ratio_offset": offset["shift_ratio"],
        "shift_ratio_fs": full["shift_ratio"],
    })
    return figures


if __name__ == "__main__":
    sys.exit(run_post("psr", measure, None, sys.argv[1:]))
