import numpy as np

RECORD = 4096
WORD_FULL_SCALE = 2048     # LSB, peak of a full-scale sine of the 12-bit word


class SpectrumError(ValueError):
    pass


def coherent(bin_, rate, length=RECORD):
    """Frequency that puts a whole number of cycles in the record."""
    return bin_ * rate / length


def band_bin(band, rate, length=RECORD):
    """Last bin inside a band from DC to band."""
    return int(np.floor(band / rate * length + 1e-9))


def record(words, length=RECORD):
    try:
        values = np.asarray(words, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError("the words are not numbers") from error
    if values.ndim != 1 or len(values) != length:
        raise SpectrumError(f"{values.size} words where {length} were expected")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("a word is not finite")
    return values


def powers(words, length=RECORD):
    """Mean-square power of each bin from DC to length/2, rectangular window.
    Only coherent tones fall in one bin."""
    values = record(words, length)
    power = np.abs(np.fft.rfft(values)) ** 2 / length ** 2
    power[1:length // 2] *= 2
    return power


def amplitude(words, bin_, length=RECORD):
    """Peak amplitude of the tone in one bin (not DC or length/2)."""
    if not 0 < bin_ < length // 2:
        raise SpectrumError(f"bin {bin_} is DC, the last bin or outside the record")
    return float(np.sqrt(2 * powers(words, length)[bin_]))


def sndr(words, signal_bin, last_bin=None, length=RECORD):
    """Signal to noise and distortion in dB over bins 1 to last_bin (DC
    excluded), the signal being the power in signal_bin alone."""
    last_bin = length // 2 if last_bin is None else last_bin
    if not 0 < signal_bin <= last_bin <= length // 2:
        raise SpectrumError(f"signal bin {signal_bin} lies outside bins 1 to {last_bin}")
    power = powers(words, length)
    signal = power[signal_bin]
    rest = np.sum(power[1:last_bin + 1]) - signal
    if not signal > 0 or not rest > 0:
        raise SpectrumError("no signal or no noise in the band")
    return float(10 * np.log10(signal / rest))


def dbfs(value, full_scale):
    """Peak amplitude against the peak of a full-scale sine, in dB."""
    if not full_scale > 0:
        raise SpectrumError(f"full scale {full_scale} is not positive")
    if not value > 0:
        raise SpectrumError(f"amplitude {value} is not positive")
    return float(20 * np.log10(value / full_scale))
