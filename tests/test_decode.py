"""The behavioural decoder: every valid thermometer word, bubbles, and words that must fail."""

import pytest

from torsiz import decode
from torsiz.errors import MeasureError


def word(ones):
    return [1] * ones + [0] * (15 - ones)


def test_every_valid_word_gives_its_code():
    assert [decode.binary(word(n)) for n in range(16)] == list(range(16))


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
