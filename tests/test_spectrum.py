import math

import numpy as np
import pytest

from measure.spectrum import coherent_spectrum, harmonic_fit, spectrum_dbfs

POINTS = 4096
CYCLES = 409
AMPLITUDE = 468.0  # codes, -0.5 dBFS of a 10-bit range


def tone(amplitude=AMPLITUDE, cycles=CYCLES, points=POINTS):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points)


def test_quantised_tone_gives_the_textbook_sndr():
    spectrum = coherent_spectrum(np.round(tone() + 512), CYCLES)
    expected = 6.02 * 10 + 1.76 + 20 * math.log10(AMPLITUDE / 512)
    assert spectrum.sndr_db == pytest.approx(expected, abs=0.5)
    assert spectrum.enob == pytest.approx((spectrum.sndr_db - 1.76) / 6.02)


def test_known_noise_sets_the_sndr():
    noise = np.random.default_rng(3).normal(0.0, 2.0, POINTS)
    spectrum = coherent_spectrum(tone() + noise, CYCLES)
    expected = 10 * math.log10(AMPLITUDE**2 / 2 / 2.0**2)
    assert spectrum.sndr_db == pytest.approx(expected, abs=0.3)


def test_a_spur_sets_the_sfdr():
    codes = tone() + AMPLITUDE * 10 ** (-70 / 20) * np.sin(2 * np.pi * 3 * CYCLES * np.arange(POINTS) / POINTS)
    codes += np.random.default_rng(4).normal(0.0, 0.01, POINTS)
    spectrum = coherent_spectrum(codes, CYCLES)
    assert spectrum.sfdr_db == pytest.approx(70.0, abs=0.2)
    assert spectrum.sndr_db == pytest.approx(70.0, abs=0.5)


def test_near_nyquist_tone():
    spectrum = coherent_spectrum(np.round(tone(cycles=2047) + 512), 2047)
    assert spectrum.sndr_db == pytest.approx(61.5, abs=0.7)


@pytest.mark.parametrize("cycles", [408, 0, 2048, 409.5])
def test_non_coherent_record_fails(cycles):
    with pytest.raises(ValueError):
        coherent_spectrum(tone(), cycles)


def test_stuck_or_garbled_codes_fail():
    with pytest.raises(ValueError):
        coherent_spectrum(np.full(POINTS, 512.0), CYCLES)
    codes = tone()
    codes[7] = np.nan
    with pytest.raises(ValueError):
        coherent_spectrum(codes, CYCLES)
    with pytest.raises(ValueError):
        coherent_spectrum(tone()[:32], 5)


@pytest.mark.parametrize("square, cube", [(0.004, -0.002), (-0.004, 0.002)])
def test_harmonic_fit_returns_the_static_polynomial(square, cube):
    amplitude = 0.944
    phases = 2 * np.pi * 7 * np.arange(16) / 16 + 0.3
    wave = amplitude * np.sin(phases)
    fit = harmonic_fit(wave + square * wave**2 + cube * wave**3, phases)
    fitted_square, fitted_cube = fit.static_coefficients()
    assert fitted_square == pytest.approx(square, rel=0.02)
    assert fitted_cube == pytest.approx(cube, rel=0.02)
    residue = np.sqrt((square * amplitude**2 / 2) ** 2 / 2 + (cube * amplitude**3 / 4) ** 2 / 2)
    assert fit.residue_rms == pytest.approx(residue, rel=0.05)


def test_harmonic_fit_of_bad_input_fails():
    phases = np.arange(16.0)
    with pytest.raises(ValueError):
        harmonic_fit(np.sin(phases)[:7], phases[:7])
    with pytest.raises(ValueError):
        harmonic_fit(np.sin(phases), phases[:15])
    with pytest.raises(ValueError):
        harmonic_fit(np.zeros(16), phases)


def test_full_scale_sine_reads_zero_dbfs():
    points = np.arange(1024)
    full = 512 + 512 * np.sin(2 * np.pi * 7 * points / 1024)
    half = 512 + 256 * np.sin(2 * np.pi * 7 * points / 1024)
    assert spectrum_dbfs(full)[7] == pytest.approx(0.0, abs=1e-9)
    assert spectrum_dbfs(half)[7] == pytest.approx(-6.0206, abs=1e-3)
    assert spectrum_dbfs(full)[8] < -200


@pytest.mark.parametrize("codes", [[], [1.0] * 10, [[1.0] * 64], [math.nan] * 64])
def test_spectrum_of_bad_record_fails(codes):
    with pytest.raises(ValueError):
        spectrum_dbfs(codes)
