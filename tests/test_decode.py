"""The behavioural decoder: every valid thermometer word, bubbles, and words that must fail."""

import pytest

from torsiz import decode
from torsiz.errors import MeasureError


def word(ones):
    return [1] * ones + [0] * (15 - ones)


def bits(text):
    return [int(c) for c in text]


def test_every_valid_word_gives_its_code_on_both_paths():
    assert [decode.binary(word(n)) for n in range(16)] == list(range(16))
    assert [decode.direct(word(n)) for n in range(16)] == list(range(16))
    assert [decode.valid(n) for n in range(16)] == [word(n) for n in range(16)]


def test_one_of_n_has_one_line_high_on_a_valid_word():
    assert decode.one_of_n(word(0)) == [0] * 15
    for n in range(1, 16):
        assert decode.one_of_n(word(n)) == [int(k == n) for k in range(1, 16)]


def test_gray_changes_one_bit_a_step():
    grays = [decode.gray(word(n)) for n in range(16)]
    assert grays[0] == (0, 0, 0, 0) and grays[15] == (1, 0, 0, 0)
    for a, b in zip(grays, grays[1:]):
        assert sum(x != y for x, y in zip(a, b)) == 1


@pytest.mark.parametrize("bits, code", [
    ([1, 1, 1, 0, 1] + [0] * 10, 2),        # T4 late: G = 0011, so b = 0010
    ([1, 0, 1] + [0] * 12, 0),              # T2 late: G = 0000
    ([1] * 7 + [0, 1] + [0] * 6, 6),        # T8 late: G = 0101, so b = 0110
])
def test_bubbles_decode_through_the_xor_form(bits, code):
    assert decode.binary(bits) == code


def test_bubble_words_are_every_single_bubble_once():
    words = decode.bubble_words()
    inside = sum(1 for top in range(2, 16) for hole in range(1, top))
    above = sum(1 for ones in range(14) for stray in range(ones + 2, 16))
    # a hole just below the top one is also a one above a hole
    assert len(words) == inside + above - 14 == 196
    assert len({tuple(w) for w in words}) == len(words)
    assert not any(w in [word(n) for n in range(16)] for w in words)
    assert all(min(sum(a != b for a, b in zip(w, word(n))) for n in range(16)) == 1 for w in words)
    assert decode.bubble_words() == words


# Hand calculations: G3 = T8, G2 = T4 ^ T12, G1 = T2 ^ T6 ^ T10 ^ T14, G0 = T1 ^ T3 ^ ... ^ T15,
# then b3 = G3, b2 = b3 ^ G2, b1 = b2 ^ G1, b0 = b1 ^ G0; direct = the highest T_k that is 1.
@pytest.mark.parametrize("text, gray, code, direct, nearest, gray_error, direct_error", [
    # G = 0011, b = 0010; the word is 3 or 5 with one bit wrong
    ("111010000000000", (0, 0, 1, 1), 2, 5, [3, 5], 1, 0),
    # G = 0101, b = 0110; 7 or 9
    ("111111101000000", (0, 1, 0, 1), 6, 9, [7, 9], 1, 0),
    # G = 0110, b = 0100; 3 with a one at T12
    ("111000000001000", (0, 1, 1, 0), 4, 12, [3], 1, 9),
    # G = 1000, b = 1111; 12 with a hole at T2
    ("101111111111000", (1, 0, 0, 0), 15, 12, [12], 3, 0),
])
def test_bubble_words_by_hand(text, gray, code, direct, nearest, gray_error, direct_error):
    w = bits(text)
    assert decode.gray(w) == gray and decode.binary(w) == code and decode.direct(w) == direct
    assert decode.nearest_codes(w) == nearest
    assert decode.error_lsb(w, "gray") == gray_error and decode.error_lsb(w, "direct") == direct_error


@pytest.mark.parametrize("text, direct", [
    ("110100000000000", 4), ("110010000000000", 5), ("110001000000000", 6), ("110000100000000", 7),
])
def test_direct_path_reads_the_thesis_sparkle_figure(text, direct):
    # The figure "Comparison of Gray and Direct Binary Encoding at Various Sparkles" of the thesis
    # "High-Speed Low-Voltage CMOS Flash Analog-to-Digital Converter for Wideband Communication
    # System-on-a-Chip", section 4.3
    assert decode.direct(bits(text)) == direct


def test_error_takes_the_nearer_of_two_equally_near_words_in_both_orders():
    seven_or_nine = bits("111111101000000")   # Gray 6, direct 9
    assert decode.error_lsb(seven_or_nine, "gray") == 1 and decode.error_lsb(seven_or_nine, "direct") == 0
    three_or_five = bits("111010000000000")   # Gray 2, direct 5
    assert decode.error_lsb(three_or_five, "gray") == 1 and decode.error_lsb(three_or_five, "direct") == 0


@pytest.mark.parametrize("codes", [(7, 9, 8), (9, 7, 8)])
def test_code_error_of_either_nearest_word_in_both_orders(codes):
    seven_or_nine = bits("111111101000000")
    assert [decode.code_error(code, seven_or_nine) for code in codes] == [0, 0, 1]
    assert decode.code_error(15, seven_or_nine) == 6 and decode.code_error(0, seven_or_nine) == 7


@pytest.mark.parametrize("call, says", [
    (lambda: decode.valid(16), "0 to 15, not 16"),
    (lambda: decode.code_error(16, word(3)), "0 to 15, not 16"),
    (lambda: decode.code_error(-1, word(3)), "0 to 15, not -1"),
    (lambda: decode.code_error(True, word(3)), "0 to 15, not True"),
    (lambda: decode.code_error(3.0, word(3)), "0 to 15, not 3.0"),
    (lambda: decode.code_error(3, word(3)[:14]), "15 bits, not 14"),
    (lambda: decode.valid(-1), "0 to 15, not -1"),
    (lambda: decode.error_lsb(word(3), "rom"), "gray or direct, not 'rom'"),
    (lambda: decode.direct(word(3)[:14]), "15 bits, not 14"),
    (lambda: decode.one_of_n(word(3) + [1]), "15 bits, not 16"),
    (lambda: decode.nearest_codes([1, 1, 2] + [0] * 12), "T3 is 2"),
    (lambda: decode.direct([1.0] + [0] * 14), "T1 is 1.0"),
])
def test_bad_calls_fail(call, says):
    with pytest.raises(MeasureError, match=says):
        call()


@pytest.mark.parametrize("bits, says", [
    (word(3)[:14], "15 bits, not 14"),
    (word(3) + [0], "15 bits, not 16"),
    ([], "15 bits, not 0"),
    ([1, 2] + [0] * 13, "T2 is 2"),
    ([1, 1, 0.5] + [0] * 12, "T3 is 0.5"),
    (["1"] + [0] * 14, "T1 is '1'"),
    ([1] * 14 + [None], "T15 is None"),
])
def test_bad_words_fail(bits, says):
    with pytest.raises(MeasureError, match=says):
        decode.binary(bits)
