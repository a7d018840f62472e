import numpy as np

from heltock import RATIO, STATES
from heltock.dsp import decode

TAPS = STATES // 2
ACC = 21                   # sinc3 width
GAIN = 279
SHIFT = 16
SETTLE = 8                 # clocks of settle after each entry
CLEAN = 3                  # tidy windows that clear the flag
OFFSET = RATIO ** 3 * TAPS // 2
CODE_MAX = 2047
CODE_MIN = -2048
MASK = (1 << ACC) - 1

WORD_PER_COUNT = RATIO ** 3 * GAIN / 2 ** SHIFT   # LSB per count of c away from 5.5


def popcount(bits):
    return bin(int(bits) & ((1 << TAPS) - 1)).count("1")


def separation(phase_p, phase_n):
    """Gap (phi_p - phi_n) mod 22 of two decoded phases."""
    return (phase_p - phase_n) % STATES


def word_of(total):
    """Word from the sinc3 output: offset, times 279/2**16, rounded half up, saturated."""
    rounded = ((total - OFFSET) * GAIN + (1 << (SHIFT - 1))) >> SHIFT
    return min(max(rounded, CODE_MIN), CODE_MAX)


class Logic:
    """Clock-by-clock copy of heltock_cl_dsp, register for register.

    step() takes rp and rn as the rising edge sees them and returns code,
    valid, overload and settle after that edge. A new object is the state
    after reset.
    """

    def __init__(self):
        self.bits_p = self.bits_n = 0
        self.count = 0
        self.gap = 0
        self.integ1 = self.integ2 = self.integ3 = 0
        self.tick = 0
        self.held3 = self.held_comb1 = self.held_comb2 = 0
        self.sum = 0
        self.was_wrong = False
        self.past_gap = 0
        self.side = False
        self.alarm = False
        self.cleans = 0
        self.tidy_window = True
        self.settle_count = 0
        self.fresh = self.flagged = self.flag_side = False
        self.words = 0
        self.code = 0
        self.valid = self.overload = False

    @property
    def settle(self):
        return self.settle_count != 0

    def step(self, rp, rn):
        dump = self.tick == RATIO - 1

        # over range, from the registers before this edge
        wrong = self.gap > TAPS
        tidy = 0 < self.gap < TAPS
        entering = wrong and not self.was_wrong
        closing_tidy = self.tidy_window and tidy
        side_next = self.past_gap > TAPS // 2 if entering else self.side
        alarm_next, cleans_next = self.alarm, self.cleans
        if wrong:
            alarm_next, cleans_next = True, 0
        elif dump and self.alarm:
            if not closing_tidy:
                cleans_next = 0
            elif self.cleans == CLEAN - 1:
                alarm_next, cleans_next = False, 0
            else:
                cleans_next = self.cleans + 1

        # word stage
        if self.fresh:
            self.overload = self.flagged
            if self.flagged:
                self.code = CODE_MAX if self.flag_side else CODE_MIN
            else:
                self.code = word_of(self.sum)
            self.valid = self.words == 3
            if self.words != 3:
                self.words += 1
        else:
            self.valid = False
        self.fresh = dump
        if dump:
            self.flagged, self.flag_side = alarm_next, side_next

        # flag registers
        self.was_wrong = wrong
        self.past_gap = self.gap
        self.side = side_next
        self.alarm, self.cleans = alarm_next, cleans_next
        self.tidy_window = True if dump else closing_tidy
        if entering:
            self.settle_count = SETTLE
        elif self.settle_count:
            self.settle_count -= 1

        # combs
        if dump:
            comb1 = (self.integ3 - self.held3) & MASK
            comb2 = (comb1 - self.held_comb1) & MASK
            self.sum = (comb2 - self.held_comb2) & MASK
            self.held3, self.held_comb1, self.held_comb2 = self.integ3, comb1, comb2

        # integrators
        self.integ3 = (self.integ3 + self.integ2) & MASK
        self.integ2 = (self.integ2 + self.integ1) & MASK
        self.integ1 = (self.integ1 + self.count) & MASK
        self.tick = 0 if dump else self.tick + 1

        # capture and count
        self.count = popcount(self.bits_p ^ self.bits_n)
        self.gap = separation(decode(self.bits_p), decode(self.bits_n))
        self.bits_p, self.bits_n = int(rp), int(rn)
        return self.code, self.valid, self.overload, self.settle


def convert(rp, rn):
    """Valid words and their overload flags for retimed tap sequences, the
    first entry being what the first rising edge after reset sees."""
    logic = Logic()
    words, flags = [], []
    for bits_p, bits_n in zip(rp, rn):
        code, valid, overload, _ = logic.step(bits_p, bits_n)
        if valid:
            words.append(code)
            flags.append(overload)
    return np.array(words, dtype=int), np.array(flags, dtype=bool)
