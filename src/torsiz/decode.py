"""Behavioural decoder of the 4-bit flash: thermometer word -> Gray -> binary, the XOR form of the encoder."""

from .errors import MeasureError

BITS = 4
WORD = 2 ** BITS - 1


def gray(word):
    """(G3, G2, G1, G0) of a thermometer word [T1, ..., T15] of 0s and 1s."""
    word = list(word)
    if len(word) != WORD:
        raise MeasureError(f"a thermometer word has {WORD} bits, not {len(word)}")
    for k, bit in enumerate(word, start=1):
        if bit not in (0, 1):
            raise MeasureError(f"thermometer bit T{k} is {bit!r}, not 0 or 1")
    t = {k: int(bit) for k, bit in enumerate(word, start=1)}
    g3 = t[8]
    g2 = t[4] ^ t[12]
    g1 = t[2] ^ t[6] ^ t[10] ^ t[14]
    g0 = t[1] ^ t[3] ^ t[5] ^ t[7] ^ t[9] ^ t[11] ^ t[13] ^ t[15]
    return g3, g2, g1, g0


def binary(word):
    """The code 0..15 of a thermometer word, through its Gray code."""
    g3, g2, g1, g0 = gray(word)
    b3 = g3
    b2 = b3 ^ g2
    b1 = b2 ^ g1
    b0 = b1 ^ g0
    return 8 * b3 + 4 * b2 + 2 * b1 + b0
