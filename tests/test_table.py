import numpy as np
import pytest

from kanfold.table import decode, encode


def word(text):
    return [int(bit) for bit in text]


KNOWN = [
    (0, "0000000000000000", "000"),
    (1, "1000000000000000", "000"),
    (15, "1111111111111110", "100"),
    (16, "1111111111111111", "100"),
    (17, "0111111111111111", "100"),
    (31, "0000000000000001", "110"),
    (32, "0000000000000000", "110"),
    (33, "1000000000000000", "110"),
    (47, "1111111111111110", "111"),
    (48, "1111111111111111", "111"),
    (63, "0000000000000001", "111"),
]


@pytest.mark.parametrize("code, fine, coarse", KNOWN)
def test_known_codes(code, fine, coarse):
    assert decode(word(fine), word(coarse)) == code
    assert encode(code) == (tuple(word(fine)), tuple(word(coarse)))


def test_round_trip():
    for code in range(64):
        assert decode(*encode(code)) == code


def test_bits_as_bools_and_arrays():
    fine, coarse = encode(20)
    assert decode([bool(bit) for bit in fine], np.array(coarse, dtype=bool)) == 20
    assert decode(np.array(fine), np.array(coarse)) == 20


def test_bubble_away_from_edge():
    assert decode(word("1110111111000000"), word("000")) == 10
    assert decode(word("0000111111011111"), word("100")) == 20


def test_bubble_next_to_edge():
    assert decode(word("1111111101000000"), word("000")) == 9
    assert decode(word("1111111111010000"), word("000")) == 11

    # the state between 31 and 1 is 0
    assert decode(word("1000000000000001"), word("000")) == 0
    assert decode(word("1000000000000001"), word("110")) == 32


def test_every_single_bubble_within_one_code():
    for code in range(64):
        fine, coarse = encode(code)
        for i in range(16):
            bubbled = list(fine)
            bubbled[i] ^= 1
            assert abs(decode(bubbled, coarse) - code) <= 1, (code, i)


def test_beyond_full_scale():
    assert decode(word("0000000000000000"), word("000")) == 0
    assert decode(word("0000000000000001"), word("111")) == 63

    # wrapped words below code 0 and above code 63
    assert decode(word("0000000000000001"), word("000")) == 0
    assert decode(word("0000000011111111"), word("000")) == 0
    assert decode(word("0000000000000000"), word("111")) == 63
    assert decode(word("1111111000000000"), word("111")) == 63

    # just inside the wrap the table reads the coarse bit as usual
    assert decode(word("0000000111111111"), word("000")) == 23
    assert decode(word("1111111100000000"), word("111")) == 40


@pytest.mark.parametrize("fine, coarse", [
    ("1101111111000100", "000"),
    ("1111111111000000", "010"),
    ("1111111111000000", "001"),
    ("1111111111000000", "101"),
    ("1111111111000000", "011"),
])
def test_garbled_word_raises(fine, coarse):
    with pytest.raises(ValueError):
        decode(word(fine), word(coarse))


@pytest.mark.parametrize("fine, coarse", [
    ([2] + [0] * 15, [0, 0, 0]),
    ([0] * 16, [0, 2, 0]),
    ([1.0] + [0] * 15, [0, 0, 0]),
    ([None] + [0] * 15, [0, 0, 0]),
    ([0] * 15, [0, 0, 0]),
    ([0] * 17, [0, 0, 0]),
    ([0] * 16, [0, 0]),
    ("0" * 16, "000"),
])
def test_bad_bits_raise(fine, coarse):
    with pytest.raises(ValueError):
        decode(fine, coarse)


@pytest.mark.parametrize("code", [-1, 64, 1.5, True])
def test_encode_out_of_range(code):
    with pytest.raises(ValueError):
        encode(code)
