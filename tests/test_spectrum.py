import math

import numpy as np
import pytest

from kanfold import spectrum

LENGTH = 128
BIN = 63
FULL_SCALE = 0.4
LSB = 0.0125
PHASES = 2 * np.pi * (BIN * np.arange(LENGTH) + 29.75) / LENGTH


def sine(dbfs, order=1):
    return FULL_SCALE * 10 ** (dbfs / 20) * np.sin(order * PHASES)


def quantized(x):
    return np.clip(np.floor((x + FULL_SCALE) / LSB), 0, 63)


def test_ideal_six_bit_quantizer():
    # 6.02 N + 1.76 dB at -0.45 dBFS; this phase of 128 samples lands 0.18 dB above it
    textbook = 6.02 * 6 + 1.76 - 0.45
    assert spectrum.sndr_db(quantized(sine(-0.45)), BIN, LENGTH) == pytest.approx(textbook, abs=0.3)


def test_half_amplitude_loses_six_db():
    full = spectrum.sndr_db(quantized(sine(-0.45)), BIN, LENGTH)
    half = spectrum.sndr_db(quantized(sine(-0.45 - 20 * math.log10(2))), BIN, LENGTH)
    assert full - half == pytest.approx(6.02, abs=1.0)
    assert half == pytest.approx(6.02 * 6 + 1.76 - 6.47, abs=0.5)


def test_amplitude_of_a_known_sine():
    record = 0.3 * np.sin(PHASES) + 0.05
    assert spectrum.amplitude(record, BIN, LENGTH) == pytest.approx(0.3, rel=1e-12)
    assert spectrum.amplitude(record, 0, LENGTH) == pytest.approx(0.05, rel=1e-12)
    assert spectrum.amplitude(record, 62, LENGTH) == pytest.approx(0.0, abs=1e-12)
    nyquist = 0.2 * (-1.0) ** np.arange(LENGTH)
    assert spectrum.amplitude(nyquist, 64, LENGTH) == pytest.approx(0.2, rel=1e-12)


def test_third_harmonic_lands_on_bin_61():
    assert spectrum.harmonic_bin(BIN, LENGTH, 3) == 61
    assert spectrum.harmonic_bin(BIN, LENGTH, 2) == 2
    record = sine(-0.45) + sine(-0.45 - 40, order=3)
    assert spectrum.harmonic_dbc(record, BIN, LENGTH) == pytest.approx(-40.0, abs=0.1)
    doubled = sine(-0.45) + 2 * sine(-0.45 - 40, order=3)
    assert spectrum.harmonic_dbc(doubled, BIN, LENGTH) == pytest.approx(-33.98, abs=0.1)


def test_third_harmonic_of_a_cubic():
    # x + c x^3 puts c A^3 / 4 at 3 fin against A + 3 c A^3 / 4
    x = sine(-0.45)
    c = -0.5
    a = FULL_SCALE * 10 ** (-0.45 / 20)
    expected = 20 * math.log10(abs(c) * a ** 3 / 4 / (a + 3 * c * a ** 3 / 4))
    assert spectrum.harmonic_dbc(x + c * x ** 3, BIN, LENGTH) == pytest.approx(expected, abs=0.01)


def test_a_spur_beside_bin_61_is_not_the_third_harmonic():
    for spur in (60, 62):
        record = sine(-0.45) + 0.01 * np.sin(2 * np.pi * spur * np.arange(LENGTH) / LENGTH)
        assert spectrum.harmonic_dbc(record, BIN, LENGTH) < -200


def test_sfdr_takes_the_largest_spur_in_either_order():
    tone = 2 * np.pi * 10 * np.arange(LENGTH) / LENGTH
    base = sine(-0.45) + sine(-0.45 - 40, order=3)
    small = FULL_SCALE * 10 ** (-45.45 / 20) * np.sin(tone)
    large = FULL_SCALE * 10 ** (-35.45 / 20) * np.sin(tone)
    assert spectrum.sfdr_db(base + small, BIN, LENGTH) == pytest.approx(40.0, abs=0.1)
    assert spectrum.sfdr_db(base + large, BIN, LENGTH) == pytest.approx(35.0, abs=0.1)


def test_sndr_of_a_sine_with_one_spur():
    record = sine(-0.45) + sine(-0.45 - 40, order=3) + 7.0
    assert spectrum.sndr_db(record, BIN, LENGTH) == pytest.approx(40.0, abs=0.01)


def test_wrong_signal_bin_reads_no_signal():
    assert spectrum.sndr_db(quantized(sine(-0.45)), 61, LENGTH) < -20


def test_levels_against_full_scale():
    levels = spectrum.levels_db(sine(-0.45), LENGTH, FULL_SCALE)
    assert levels[BIN] == pytest.approx(-0.45, abs=1e-9)
    assert len(levels) == LENGTH // 2 + 1 and np.all(np.delete(levels, BIN) < -200)


def test_bad_records_raise():
    good = sine(-0.45)
    with pytest.raises(ValueError):
        spectrum.sndr_db([], BIN, LENGTH)
    with pytest.raises(ValueError):
        spectrum.sndr_db(good[:-1], BIN, LENGTH)
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.append(good, 0.0), BIN, LENGTH)
    for bad in (math.nan, math.inf):
        record = good.copy()
        record[5] = bad
        with pytest.raises(ValueError):
            spectrum.sndr_db(record, BIN, LENGTH)
        with pytest.raises(ValueError):
            spectrum.amplitude(record, BIN, LENGTH)
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.zeros(LENGTH), BIN, LENGTH)
    with pytest.raises(ValueError):
        spectrum.amplitude(good, 65, LENGTH)


def test_non_coherent_bins_raise():
    good = sine(-0.45)
    for bad in (0, 64, 32, 62, 63.5, -63, 65, True):
        with pytest.raises(ValueError):
            spectrum.sndr_db(good, bad, LENGTH)
        with pytest.raises(ValueError):
            spectrum.harmonic_dbc(good, bad, LENGTH)
