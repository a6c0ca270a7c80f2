# ---------------------------------------------------------------
# stimulus.py  breakpoint-free noise for behavioural sources
# ---------------------------------------------------------------
import math

import numpy as np


def noise_tones(sigma, seed, tones=12, low_hz=50e3, high_hz=500e3):
    """Amplitude, frequencies and phases of seeded noise made of equal sines.

    The frequencies are spread over [low_hz, high_hz], one in each of
    tones equal slots, and the sum has a spread of sigma. Sampled at about
    1 MHz its readings are nearly independent.
    """
    if not (math.isfinite(sigma) and sigma >= 0):
        raise ValueError(f"sigma {sigma!r} is not a finite level of zero or more")
    if tones < 2 or not 0 < low_hz < high_hz:
        raise ValueError("at least two tones over a rising band are needed")
    generator = np.random.default_rng(seed)
    slot = (high_hz - low_hz) / tones
    freqs = low_hz + slot * (np.arange(tones) + generator.uniform(0.1, 0.9, tones))
    phases = generator.uniform(0, 2 * math.pi, tones)
    return sigma * math.sqrt(2 / tones), freqs, phases


def tone_noise(sigma, seed, **band):
    """noise_tones as the expression of a behavioural source, in `time`.

    A PWL or trrandom source puts a breakpoint at every step, and each
    breakpoint costs a crystal amplitude, so noise in a run that holds the
    crystal is made of sines.
    """
    amplitude, freqs, phases = noise_tones(sigma, seed, **band)
    terms = " + ".join(f"sin({2 * math.pi * freq:.12g} * time + {phase:.9f})" for freq, phase in zip(freqs, phases))
    return f"{amplitude:.9g} * ({terms})"
