"""Code assembly of the raw channel outputs, as the RTL does it."""

from dataclasses import dataclass

COARSE_BITS = 10
FINE_BITS = 3
JOHNSON = {(1, 0, 0, 0): 0, (1, 1, 0, 0): 1, (1, 1, 1, 0): 2, (1, 1, 1, 1): 3,
           (0, 1, 1, 1): 4, (0, 0, 1, 1): 5, (0, 0, 0, 1): 6, (0, 0, 0, 0): 7}


class CodeError(ValueError):
    """A raw reading that no working channel can give."""


@dataclass(frozen=True)
class Trim:
    n_min: int
    n_max: int
    n_th: int
    pd_ofs: int

    def __post_init__(self):
        if not 0 <= self.pd_ofs < 8:
            raise CodeError(f"PD_OFS is a phase reading, 0 to 7, not {self.pd_ofs}")
        if self.n_max <= self.n_min:
            raise CodeError(f"N_MAX ({self.n_max}) must exceed N_MIN ({self.n_min})")

    @property
    def gain(self):
        return self.n_max - self.n_min


@dataclass(frozen=True)
class Raw:
    c1a: int
    c1b: int
    p1: tuple
    c2a: int
    c2b: int
    p2: tuple
    done: int = 1
    hit: int = 1
    ovf: int = 0
    early: int = 0
    late: int = 0


def phase(bits):
    """Johnson reading Q0..Q3 of a phase detector as the last phase edge passed, 0 to 7."""
    key = tuple(int(bit) for bit in bits)
    if key not in JOHNSON:
        raise CodeError(f"phase reading {''.join(map(str, key))} is not a Johnson code")
    return JOHNSON[key]


def steps(count_a, count_b, reading, offset):
    """Phase steps since the first phase-0 edge, from the bank that was not gated near its clock edge.

    Bank A counts phase 0 and is read for readings offset .. offset + 3; bank B counts phase 4.
    """
    if (reading - offset) % 8 < 4:
        return 8 * (count_a - 1) + reading
    return 8 * (count_b - (reading >= 4)) + reading


# FINE STAGE
# The fine banks close a gate delay after STOP2, about when PD2 samples, so bank A is read
# for readings 2 to 5, away from its own phase-0 edge.
FINE_OFS = 2


def assemble(raw, trim):
    """(code, err) for one conversion."""
    if not raw.done:
        raise CodeError("no DONE: the conversion never finished")
    coarse = steps(raw.c1a, raw.c1b, phase(raw.p1), trim.pd_ofs)
    fine = steps(raw.c2a, raw.c2b, phase(raw.p2), FINE_OFS)
    # EARLY: START came before READY; LATE: no stage crossed over and the backstop gave STOP2.
    err = (not raw.hit) or bool(raw.ovf) or bool(raw.early) or bool(raw.late) or fine > trim.n_th or fine < 0
    return trim.gain * coarse + (trim.n_max - fine), err
