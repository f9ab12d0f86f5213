"""Behavioural decoder of the 4-bit flash: thermometer word -> Gray -> binary (the XOR form of the encoder),
and the direct 1-of-n path that the sparkle bench holds it against."""

from .errors import MeasureError

BITS = 4
WORD = 2 ** BITS - 1


def _bits(word):
    word = list(word)
    if len(word) != WORD:
        raise MeasureError(f"a thermometer word has {WORD} bits, not {len(word)}")
    for k, bit in enumerate(word, start=1):
        if bit not in (0, 1) or isinstance(bit, float):
            raise MeasureError(f"thermometer bit T{k} is {bit!r}, not 0 or 1")
    return [int(bit) for bit in word]


def gray(word):
    """(G3, G2, G1, G0) of a thermometer word [T1, ..., T15] of 0s and 1s."""
    t = dict(enumerate(_bits(word), start=1))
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


def one_of_n(word):
    """[H1, ..., H15] with H_k = T_k and not T_k+1 (T16 = 0): one line high on a valid word."""
    t = _bits(word) + [0]
    return [t[k] & (1 - t[k + 1]) for k in range(WORD)]


def direct(word):
    """The code of the direct path: the ROM row of the highest line of the 1-of-n word, 0 when none is high."""
    lines = one_of_n(word)
    return max((k for k, line in enumerate(lines, start=1) if line), default=0)


def valid(code):
    """The thermometer word of a code 0..15."""
    if not 0 <= code <= WORD:
        raise MeasureError(f"a code of {BITS} bits is 0 to {WORD}, not {code}")
    return [1] * code + [0] * (WORD - code)


def bubble_words():
    """Every word with one bubble: a single 0 inside the ones, or a single 1 above them (each word once)."""
    words = []
    for top in range(2, WORD + 1):
        for hole in range(1, top):
            word = valid(top)
            word[hole - 1] = 0
            words.append(word)
    for ones in range(WORD - 1):
        for stray in range(ones + 2, WORD + 1):
            word = valid(ones)
            word[stray - 1] = 1
            if word not in words:
                words.append(word)
    return words


def nearest_codes(word):
    """The codes of the valid words fewest bits away from a word, lowest first."""
    bits = _bits(word)
    distance = {code: sum(a != b for a, b in zip(bits, valid(code))) for code in range(WORD + 1)}
    least = min(distance.values())
    return [code for code, d in distance.items() if d == least]


def code_error(code, word):
    """|code - code of the nearest valid word| in LSB; where two valid words are equally near, the word may be
    read as either, so the smaller error counts."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= WORD:
        raise MeasureError(f"a code is a whole number from 0 to {WORD}, not {code!r}")
    return min(abs(code - near) for near in nearest_codes(word))


def error_lsb(word, path):
    """code_error of the code that path gray or direct gives for a word."""
    paths = {"gray": binary, "direct": direct}
    if path not in paths:
        raise MeasureError(f"a decoder path is gray or direct, not {path!r}")
    return code_error(paths[path](word), word)


def sparkle_words():
    """The words of the sparkle bench, in its order: the 16 valid words, then every single-bubble word."""
    return [valid(code) for code in range(WORD + 1)] + bubble_words()
