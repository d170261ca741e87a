"""Coherent spectra of converter codes and harmonic fits of sampled tones."""

import math
from dataclasses import dataclass

import numpy as np


@dataclass
class Spectrum:
    sndr_db: float
    sfdr_db: float
    signal_bin: int

    @property
    def enob(self):
        return (self.sndr_db - 1.76) / 6.02


def coherent_spectrum(codes, cycles):
    """SNDR and SFDR of a coherently sampled tone with `cycles` periods in the record.

    No window is used, so the record must hold a whole number of periods, with
    cycles and the length sharing no factor. Everything but DC and the tone's
    bin counts as noise and distortion.
    """
    codes = np.asarray(codes, dtype=float)
    points = len(codes)
    if codes.ndim != 1 or points < 64:
        raise ValueError("a spectrum needs a record of at least 64 codes")
    if not np.all(np.isfinite(codes)):
        raise ValueError("codes must be finite")
    if not (0 < cycles < points / 2) or math.gcd(int(cycles), points) != 1 or cycles != int(cycles):
        raise ValueError(f"{cycles} periods in {points} points is not a coherent record")

    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal = power[int(cycles)]
    if signal <= 0.0:
        raise ValueError("no tone in the record")
    rest = power.copy()
    rest[int(cycles)] = 0.0
    noise = rest.sum()
    if noise <= 0.0:
        raise ValueError("no noise in the record: codes look synthetic or stuck")
    return Spectrum(
        sndr_db=10 * math.log10(signal / noise),
        sfdr_db=10 * math.log10(signal / rest.max()),
        signal_bin=int(cycles),
    )


def spectrum_dbfs(codes, full_scale=1024):
    """Power of each bin of an unwindowed record, in dB against a full-scale sine.

    A sine spanning full_scale codes peak to peak reads 0 dBFS in its bin. DC
    is left out of the record's mean, so bin 0 reads very low.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 64:
        raise ValueError("a spectrum needs a record of at least 64 codes")
    if not np.all(np.isfinite(codes)):
        raise ValueError("codes must be finite")
    amplitude = 2.0 * np.abs(np.fft.rfft(codes - codes.mean())) / len(codes)
    return 20 * np.log10(np.maximum(amplitude / (full_scale / 2), 1e-15))


def tone_codes_amplitude(codes, cycles):
    """Amplitude of the tone in codes, for a check of the drive level."""
    codes = np.asarray(codes, dtype=float)
    return 2.0 * abs(np.fft.rfft(codes)[int(cycles)]) / len(codes)


@dataclass
class HarmonicFit:
    amplitude: float  # fundamental, volts
    harmonics: dict  # order -> (cosine, sine) coefficients, volts
    residue_rms: float  # what is left after the fundamental and DC, volts

    def static_coefficients(self):
        """Coefficients a2, a3 of e = a2 v^2 + a3 v^3 with the fitted harmonics' sizes.

        A static a2 v^2 puts a2 A^2 / 2 into the second harmonic and a3 v^3 puts
        a3 A^3 / 4 into the third, so each is sized from its harmonic's magnitude
        and takes the sign of its cosine part.
        """
        result = []
        for order, scale in ((2, 2.0), (3, 4.0)):
            cosine, sine = self.harmonics[order]
            size = math.hypot(cosine, sine) * scale / self.amplitude**order
            result.append(math.copysign(size, cosine))
        return tuple(result)


def harmonic_fit(values, phases, orders=(2, 3)):
    """Least-squares fit of DC, a fundamental and harmonics to samples at known phases.

    The phase of the fundamental is taken from the fit, so the harmonics are
    returned in its frame: cosine parts lie along cos(k theta) with theta the
    fitted fundamental's phase.
    """
    values = np.asarray(values, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if values.ndim != 1 or values.shape != phases.shape:
        raise ValueError("values and phases must be two lists of the same length")
    unknowns = 3 + 2 * len(orders)
    if len(values) <= unknowns:
        raise ValueError(f"{len(values)} samples cannot fit {unknowns} unknowns")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(phases))):
        raise ValueError("values and phases must be finite")

    columns = [np.ones_like(phases), np.cos(phases), np.sin(phases)]
    basic = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    amplitude = math.hypot(basic[1], basic[2])
    if amplitude <= 0.0:
        raise ValueError("no tone in the samples")
    shift = math.atan2(-basic[2], basic[1])
    theta = phases + shift

    columns = [np.ones_like(theta), np.cos(theta), np.sin(theta)]
    for order in orders:
        columns += [np.cos(order * theta), np.sin(order * theta)]
    matrix = np.column_stack(columns)
    solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
    fundamental = solution[0] + solution[1] * np.cos(theta) + solution[2] * np.sin(theta)
    harmonics = {order: (solution[3 + 2 * k], solution[4 + 2 * k]) for k, order in enumerate(orders)}
    return HarmonicFit(
        amplitude=math.hypot(solution[1], solution[2]),
        harmonics=harmonics,
        residue_rms=float(np.sqrt(np.mean((values - fundamental) ** 2))),
    )
