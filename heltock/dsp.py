import numpy as np

from heltock import RATIO, STATES

TAPS = STATES // 2
LIMIT = STATES - 2         # largest legal difference
ACC = 18                   # sinc2 width
GAIN = 7
SHIFT = 7
CODE_MAX = 2047
CODE_MIN = -2048


def wrap(value, bits=ACC):
    """Two's complement of a register of that width."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def taps_of(state):
    """Tap pattern of a phase state, bit k for tap k."""
    state = int(state) % STATES
    if state <= TAPS:
        return (1 << state) - 1
    return ((1 << TAPS) - 1) & ~((1 << (state - TAPS)) - 1)


def decode(taps):
    """Phase state from the taps: count of ones, tap 0 names the half."""
    ones = bin(int(taps) & ((1 << TAPS) - 1)).count("1")
    if taps & 1:
        return ones
    return 0 if ones == 0 else STATES - ones


def word_of(comb):
    """Word from the sinc2 output: times 7/128, rounded half up, saturated."""
    rounded = (comb * GAIN + (1 << (SHIFT - 1))) >> SHIFT
    return min(max(rounded, CODE_MIN), CODE_MAX)


class Logic:
    """Clock-by-clock copy of heltock_dsp, register for register.

    step() takes the captured taps of both rings as the rising edge sees
    them (test_phase_p and test_phase_n) and returns code, valid and
    overload after that edge. A new object is the state after reset.
    """

    def __init__(self):
        self.taps_p = self.taps_n = 0
        self.now_p = self.now_n = 0
        self.loaded = self.decoded = False
        self.last_p = self.last_n = 0
        self.primed = False
        self.diff = 0
        self.over_p = self.over_n = False
        self.integ1 = self.integ2 = 0
        self.count = 0
        self.held2 = self.held1 = self.comb2 = 0
        self.window_p = self.window_n = False
        self.last_window_p = self.last_window_n = False
        self.fresh = False
        self.spoiled_p = self.spoiled_n = False
        self.code = 0
        self.valid = False
        self.overload = False
        self.words = 0

    def step(self, taps_p, taps_n):
        step_p = (self.now_p - self.last_p) % STATES
        step_n = (self.now_n - self.last_n) % STATES
        dump = self.count == RATIO - 1
        comb1 = wrap(self.integ2 - self.held2)

        # word stage, from the registers before this edge
        if self.fresh:
            self.overload = self.spoiled_p or self.spoiled_n
            if self.spoiled_p and not self.spoiled_n:
                self.code = CODE_MAX
            elif self.spoiled_n and not self.spoiled_p:
                self.code = CODE_MIN
            elif self.spoiled_p:
                self.code = CODE_MIN if self.comb2 < 0 else CODE_MAX
            else:
                self.code = word_of(self.comb2)
            self.valid = self.words == 2
            if self.words != 2:
                self.words += 1
        else:
            self.valid = False
        spoiled_p = (self.window_p or self.over_p or self.last_window_p) if dump else self.spoiled_p
        spoiled_n = (self.window_n or self.over_n or self.last_window_n) if dump else self.spoiled_n

        # combs and overload windows
        if dump:
            held1 = comb1
            self.comb2 = wrap(comb1 - self.held1)
            self.held1 = held1
            self.held2 = self.integ2
            self.last_window_p = self.window_p or self.over_p
            self.last_window_n = self.window_n or self.over_n
            self.window_p = self.window_n = False
        else:
            self.window_p = self.window_p or self.over_p
            self.window_n = self.window_n or self.over_n
        self.fresh = dump
        self.spoiled_p, self.spoiled_n = spoiled_p, spoiled_n

        # integrators
        self.integ2 = wrap(self.integ2 + self.integ1)
        self.integ1 = wrap(self.integ1 + self.diff)
        self.count = 0 if dump else self.count + 1

        # difference
        self.diff = step_p - step_n if self.primed else 0
        self.over_p = self.primed and step_p > LIMIT
        self.over_n = self.primed and step_n > LIMIT
        self.last_p, self.last_n = self.now_p, self.now_n
        self.primed = self.decoded

        # tap register and decode
        self.now_p, self.now_n = decode(self.taps_p), decode(self.taps_n)
        self.taps_p, self.taps_n = int(taps_p), int(taps_n)
        self.decoded = self.loaded
        self.loaded = True
        return self.code, self.valid, self.overload


def convert(taps_p, taps_n):
    """Valid words and their overload flags for captured tap sequences,
    the first entry being what the first rising edge after reset sees."""
    logic = Logic()
    words, flags = [], []
    for tp, tn in zip(taps_p, taps_n):
        code, valid, overload = logic.step(int(tp), int(tn))
        if valid:
            words.append(code)
            flags.append(overload)
    return np.array(words, dtype=int), np.array(flags, dtype=bool)
