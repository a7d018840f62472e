import math
import sys

from heltock.waves import MeasureError, frequency, parse_window, read_wrdata, run_post

# Windows of the psr bench: base supply and the two stepped supplies at zero
# input, +50 mV and -50 mV differential input at the base supply, then base
# and stepped supplies again at +20 mV.
WINDOWS = ["150n:250n", "300n:400n", "450n:550n", "600n:700n", "750n:850n",
           "950n:1050n", "1100n:1200n", "1250n:1350n"]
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
        referred = abs(shift_p - shift_n) / kdiff
        db = CEILING_DB if referred == 0 else min(CEILING_DB, 20 * math.log10(STEP / referred))
        mismatch = abs(shift_p - shift_n) / abs(common) * 100 if common else float("inf")
        if worst is None or db < worst["rejection_db"]:
            worst = {"rejection_db": db, "common_shift_mhz": abs(common) / 1e6,
                     "mismatch_pct": mismatch, "input_referred_mv": referred * 1e3}
    worst["kdiff_mhz_per_v"] = kdiff / 1e6
    return worst


def measure(path, *windows):
    windows = [parse_window(w) for w in (windows or WINDOWS)]
    if len(windows) != 8:
        raise MeasureError("the psr bench has eight segments")
    time, wave = read_wrdata(path, ["tap_p", "tap_n"])
    pairs = [tuple(frequency(time, wave[tap], *w, least=2) for tap in ("tap_p", "tap_n"))
             for w in windows]
    zero = rejection(pairs[0], pairs[1:3], pairs[3], pairs[4])
    offset = rejection(pairs[5], pairs[6:8], pairs[3], pairs[4])
    worst = min(zero, offset, key=lambda figures: figures["rejection_db"])
    return {**worst, "rejection_zero_db": zero["rejection_db"],
            "rejection_offset_db": offset["rejection_db"]}


if __name__ == "__main__":
    sys.exit(run_post("psr", measure, None, sys.argv[1:]))
