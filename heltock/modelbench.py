import os
import sys
from pathlib import Path

import numpy as np

from heltock import RATIO, SAMPLE_RATE, STATES, WORD_GAIN, model, spectrum
from heltock.characterise import characterise
from heltock.waves import MeasureError

WORD_RATE = SAMPLE_RATE / RATIO
RECORD = spectrum.RECORD
SETTLING = 4               # words dropped ahead of the record
BAND = 1e6
FULL_SCALE = 0.4           # V, peak differential
TONE_BIN = 613
TONE = spectrum.coherent(TONE_BIN, WORD_RATE)
AMPLITUDE = FULL_SCALE * 10 ** (-3 / 20)

# RIPPLE
# 50 mV is taken as the peak (100 mV peak to peak), the stricter reading.
# 5 MHz itself aliases onto 1 MHz, the Nyquist bin of the 2 MS/s words, where
# a tone's reading depends on its phase. The ripple is set one bin lower,
# 4 MHz plus 2047 bins (4.9995 MHz), so its alias falls on bin 2047.
RIPPLE_BIN = RECORD // 2 - 1
RIPPLE = 2 * WORD_RATE + spectrum.coherent(RIPPLE_BIN, WORD_RATE)
RIPPLE_PEAK = 0.05


def record(converter, vin, vdd):
    words, flags = converter.words(vin, vdd, RECORD + SETTLING)
    return words[SETTLING:], int(np.sum(flags[SETTLING:]))


def signal_transfer(hertz):
    """Input to word at one frequency: the first difference averages the
    frequency over a sample, then sinc2 by 50."""
    x = np.pi * hertz / SAMPLE_RATE
    hold = np.sinc(hertz / SAMPLE_RATE)
    comb = np.sin(RATIO * x) / (RATIO * np.sin(x)) if x else 1.0
    return float(abs(hold * comb ** 2))


def decoded(taps):
    """Phase states of a run of tap patterns, as the logic decodes them."""
    taps = np.asarray(taps, dtype=np.int64)
    ones = sum((taps >> k) & 1 for k in range(STATES // 2))
    return np.where(taps & 1, ones, np.where(ones == 0, 0, STATES - ones))


def unrounded(converter, vin, vdd):
    """The record before the word's rounding and saturation."""
    samples = (RECORD + SETTLING + 4) * RATIO
    taps_p, taps_n = converter.taps(vin, vdd, samples)
    difference = np.mod(np.diff(decoded(taps_p)), STATES) - np.mod(np.diff(decoded(taps_n)), STATES)
    kernel = np.convolve(np.ones(RATIO), np.ones(RATIO))
    filtered = np.convolve(difference, kernel, mode="valid")[::RATIO] * WORD_GAIN
    return filtered[SETTLING:SETTLING + RECORD]


def breakdown(converter, vin, vdd):
    """SNDR as the errors are added one by one."""
    p, n = converter.ring_p.tuning, converter.ring_n.tuning
    centre, slope = (p.c[0] + n.c[0]) / 2, (p.c[1] - n.c[1]) / 2
    ideal = model.Converter(model.Ring(model.Tuning((centre, slope, 0, 0))),
                            model.Ring(model.Tuning((centre, -slope, 0, 0))))
    curves = model.Converter(model.Ring(p), model.Ring(n))
    thresholds = model.Converter(converter.ring_p, converter.ring_n)
    last = spectrum.band_bin(BAND, WORD_RATE)
    return {
        "sndr_quantisation_db": spectrum.sndr(unrounded(ideal, vin, vdd), TONE_BIN, last),
        "sndr_rounded_db": spectrum.sndr(record(ideal, vin, vdd)[0], TONE_BIN, last),
        "sndr_curves_db": spectrum.sndr(record(curves, vin, vdd)[0], TONE_BIN, last),
        "sndr_thresholds_db": spectrum.sndr(record(thresholds, vin, vdd)[0], TONE_BIN, last),
    }


def full_scale(converter, vdd0):
    """Peak code of a full-scale sine, from the curves at DC. Every dBFS
    figure of this bench is against it, not against the 12-bit word's 2048."""
    return (converter.mean_code(FULL_SCALE, vdd0) - converter.mean_code(-FULL_SCALE, vdd0)) / 2


def tone_figures(converter, vdd0):
    """SNDR and harmonics of the -3 dBFS tone, and its words."""
    span = full_scale(converter, vdd0)
    tone, supply = model.sine(AMPLITUDE, TONE), model.constant(vdd0)
    words, overloads = record(converter, tone, supply)
    fundamental = spectrum.amplitude(words, TONE_BIN)
    figures = {
        "sndr_db": spectrum.sndr(words, TONE_BIN, spectrum.band_bin(BAND, WORD_RATE)),
        "tone_dbfs": spectrum.dbfs(fundamental, span),
        "hd2_dbc": spectrum.dbfs(spectrum.amplitude(words, 2 * TONE_BIN), fundamental),
        "hd3_dbc": spectrum.dbfs(spectrum.amplitude(words, 3 * TONE_BIN), fundamental),
        "overload_words": overloads,
        "full_scale_lsb": span,
    }
    return figures, words


def ripple_figures(converter, vdd0):
    """The ripple's component at zero input against full scale, and as it
    would read without the decimation filter, and the ripple run's words.

    The component is read before the word's rounding: it lies far below an
    LSB, where the rounding alone would decide what is left of it. The words
    themselves give ripple_word_dbfs."""
    span = full_scale(converter, vdd0)
    vin, vdd = model.constant(0.0), model.sine(RIPPLE_PEAK, RIPPLE, vdd0)
    ripple = spectrum.amplitude(unrounded(converter, vin, vdd), RIPPLE_BIN)
    words, _ = record(converter, vin, vdd)
    figures = {"ripple_dbfs": spectrum.dbfs(ripple, span),
               "ripple_unfiltered_dbfs": spectrum.dbfs(ripple / signal_transfer(RIPPLE), span),
               "ripple_word_dbfs": spectrum.dbfs(spectrum.amplitude(words, RIPPLE_BIN), span)}
    return figures, words


def measure(folder):
    converter, figures = characterise(folder)
    vdd0 = converter.ring_p.tuning.vdd0
    tone, words = tone_figures(converter, vdd0)
    ripple, ripple_words = ripple_figures(converter, vdd0)
    figures.update(tone)
    figures.update(breakdown(converter, model.sine(AMPLITUDE, TONE), model.constant(vdd0)))
    figures.update(ripple)
    np.savetxt(Path(folder) / "words.txt", np.column_stack([words, ripple_words]), fmt="%d",
               header=f"tone {TONE:.4f} Hz at {AMPLITUDE:.5f} V peak | zero input, "
                      f"{RIPPLE_PEAK} V peak supply ripple at {RIPPLE:.4f} Hz")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except (MeasureError, spectrum.SpectrumError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("note: kappa_noise_estimate is white-FM jitter in sqrt(s) estimated from .noise "
          "on one biased delay cell, not a transient noise result")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
