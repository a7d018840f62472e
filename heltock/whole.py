import sys

import numpy as np

from heltock import LATENCY, RATIO, SAMPLE_RATE, counts_from_frequencies, word_from_counts
from heltock.waves import MeasureError, frequency, read_wrdata, run_post, words_at_valid

CODE_BITS = [f"c{k}" for k in range(11, -1, -1)]


def measure(path):
    """Mean word and the word that the rings' own tap-0 crossings predict."""
    time, wave = read_wrdata(path, ["tap_p", "tap_n", *CODE_BITS, "valid", "overload"])
    words = words_at_valid(time, [wave[b] for b in CODE_BITS], wave["valid"])
    if not words:
        raise MeasureError("no valid word")
    period = 1 / SAMPLE_RATE
    expected, got, f_p, f_n = [], [], [], []

    # sinc2 word spans two windows
    for stamp, word in words:
        stop = stamp - LATENCY * period
        start = stop - 2 * RATIO * period
        fp = frequency(time, wave["tap_p"], start, stop)
        fn = frequency(time, wave["tap_n"], start, stop)
        expected.append(word_from_counts(counts_from_frequencies(fp, fn)))
        got.append(word)
        f_p.append(fp)
        f_n.append(fn)
    overloads = int(np.sum(wave["overload"] > 0.5) > 0)
    return {
        "code_lsb": float(np.mean(got)),
        "code_expected_lsb": float(np.mean(expected)),
        "code_error_lsb": abs(float(np.mean(got) - np.mean(expected))),
        "words": len(got),
        "ring_p_mhz": float(np.mean(f_p)) / 1e6,
        "ring_n_mhz": float(np.mean(f_n)) / 1e6,
        "overload": overloads,
    }


if __name__ == "__main__":
    sys.exit(run_post("whole", measure, None, sys.argv[1:]))
