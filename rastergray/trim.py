"""The production trim procedure, as a tester runs it: at the process corner's 1.2 V and 27 C, force
two input currents at each word it visits, read the output words, and find the word whose
transition 63 lies between them (R2, R5). The word is then held over supply and temperature.

The reference of every cell is IREF_eff = IREF (1 + (w - 16) u), u = 0.9 %, so transition 63 moves
by about 0.58 LSB a word. The procedure and its counts are below (production_trim); the
datasheet gives the tester's view of it.
"""
from dataclasses import dataclass, field

from .linearity import LSB, MeasurementError

WORD_MIN, WORD_MAX, WORD_NOMINAL = 0, 31, 16
UNIT = 0.009           # u, the DAC's unit as a share of IREF
TARGET = 63 * LSB      # where transition 63 belongs


def word_bits(word):
    """TRIM4..TRIM0 of a word, MSB first."""
    if not WORD_MIN <= word <= WORD_MAX:
        raise MeasurementError(f"trim word out of range: {word}")
    return [(word >> (4 - i)) & 1 for i in range(5)]


# --- the production tester's procedure ------------------------------------------------------------
# A tester forces currents and reads words; it has no sweep. At each word it visits, it forces
# two currents, I_LO and I_HI, 0.35 LSB either side of 63 LSB, and reads the word at each,
# approaching from below. Transition 63 lies between them when the first reads below 63 and the
# second 63. T63 rises with the word (IREF_eff, 0.9 % a word), so a bisection over the 32 words
# for the last word that still reads 63 at I_HI takes at most six visits (twelve forced currents
# and twelve reads), and that word is the answer if it reads below 63 at I_LO. The window
# (0.7 LSB) holds the widest DAC step met at full scale (0.58 LSB from u alone; 0.64 to 0.67 LSB
# read at tt, make trimcurve; up to 0.68 LSB in slow-process mismatch samples), so a good DAC always
# leaves a word inside and the trim's quantisation stays within 0.35 LSB; a DAC whose step at the
# target is wider than the window leaves none and fails, as does a word at either end of the range.
WINDOW = 0.35 * LSB
I_LO, I_HI = TARGET - WINDOW, TARGET + WINDOW


@dataclass
class ProductionTrim:
    word: int
    ok: bool
    reason: str = ""
    reads: list = field(default_factory=list)     # (word, code at I_LO, code at I_HI), in order

    @property
    def forced_currents(self):
        return 2 * len(self.reads)


def production_trim(read_codes):
    """read_codes(word) -> (code at I_LO, code at I_HI), binary codes read at 1.2 V, 27 C.
    Returns the word whose transition 63 lies within WINDOW of 63 LSB, or a failed ProductionTrim."""
    reads = {}                                   # word -> (code at I_LO, code at I_HI), in visiting order

    def visit(w):
        if w not in reads:
            reads[w] = tuple(read_codes(w))
        return reads[w]

    lo, hi = WORD_MIN - 1, WORD_MAX + 1          # T63 <= I_HI below lo+1 .. above hi-1: unknown
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if visit(mid)[1] >= 63:
            lo = mid
        else:
            hi = mid
    order = [(w, c_lo, c_hi) for w, (c_lo, c_hi) in reads.items()]
    if lo < WORD_MIN:
        return ProductionTrim(WORD_MIN, False, "no word reads 63 at I_HI: transition 63 was not found "
                          "below 63.35 LSB", order)
    code_lo = reads[lo][0]                       # lo was visited by the bisection
    if code_lo >= 63:
        return ProductionTrim(lo, False, f"no word puts transition 63 within 0.35 LSB of 63 LSB: word {lo} "
                          f"reads 63 at I_LO and word {lo + 1} does not at I_HI (a DAC step wider "
                          "than 0.7 LSB)", order)
    if lo in (WORD_MIN, WORD_MAX):
        return ProductionTrim(lo, False, f"the trim ended at the range end, word {lo}", order)
    return ProductionTrim(lo, True, "", order)
