SAMPLE_RATE = 100e6        # Hz
STATES = 22                # phase states a ring period
RATIO = 50                 # decimation
SINC2_GAIN = RATIO ** 2
WORD_GAIN = 7 / 128        # word per sinc2 count
LATENCY = 6                # clocks from sample to word


def word_from_counts(counts):
    """Word for a mean differential count d a sample."""
    return counts * SINC2_GAIN * WORD_GAIN


def counts_from_frequencies(f_p, f_n):
    return STATES * (f_p - f_n) / SAMPLE_RATE
