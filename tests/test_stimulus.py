# ---------------------------------------------------------------
# test_stimulus.py  tests of the seeded tone noise
# ---------------------------------------------------------------
import math
import re

import numpy as np
import pytest

from remxo.stimulus import noise_tones, tone_noise

SAMPLES = np.arange(20000) / 1.003e6


def sampled(sigma, seed):
    amplitude, freqs, phases = noise_tones(sigma, seed)
    return amplitude * np.sin(np.outer(SAMPLES, 2 * math.pi * freqs) + phases).sum(axis=1)


def test_spread_is_sigma():
    values = sampled(1e-3, 1)
    assert values.std() == pytest.approx(1e-3, rel=0.05)
    assert abs(values.mean()) < 5e-5


def test_readings_nearly_independent():
    values = sampled(1e-3, 1)
    assert abs(np.corrcoef(values[:-1], values[1:])[0, 1]) < 0.2


def test_seed_fixes_and_changes_the_draw():
    assert np.array_equal(sampled(1e-3, 7), sampled(1e-3, 7))
    assert not np.allclose(sampled(1e-3, 7), sampled(1e-3, 8))


def test_expression_matches_tones():
    amplitude, freqs, phases = noise_tones(2e-3, 3)
    text = tone_noise(2e-3, 3)
    scale, body = re.fullmatch(r"([-+0-9.e]+) \* \((.*)\)", text).groups()
    assert float(scale) == pytest.approx(amplitude, rel=1e-8)
    terms = re.findall(r"sin\(([-+0-9.e]+) \* time \+ ([-+0-9.e]+)\)", body)
    assert len(terms) == freqs.size
    for (omega, phase), freq, expected in zip(terms, freqs, phases):
        assert float(omega) == pytest.approx(2 * math.pi * freq, rel=1e-10)
        assert float(phase) == pytest.approx(expected, abs=1e-8)


def test_band_holds_every_tone():
    _, freqs, _ = noise_tones(1e-3, 5, tones=8, low_hz=1e5, high_hz=4e5)
    assert freqs.min() > 1e5 and freqs.max() < 4e5
    assert np.all(np.diff(freqs) > 0)


@pytest.mark.parametrize("sigma", [-1e-3, math.nan, math.inf])
def test_bad_sigma_fails(sigma):
    with pytest.raises(ValueError):
        noise_tones(sigma, 1)


@pytest.mark.parametrize("band", [{"tones": 1}, {"low_hz": 5e5, "high_hz": 1e5}, {"low_hz": 0}])
def test_bad_band_fails(band):
    with pytest.raises(ValueError):
        noise_tones(1e-3, 1, **band)
