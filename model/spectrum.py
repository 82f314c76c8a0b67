"""SNDR, SNR, SFDR and THD of a coherently sampled tone, rectangular window."""

import math

import numpy

HIGHEST_HARMONIC = 10


class SpectrumError(ValueError):
    pass


def power(codes, cycles):
    """One-sided power spectrum of codes holding exactly `cycles` periods of one tone.

    With coherent sampling the tone falls in one bin, so no window is applied.
    """
    try:
        samples = numpy.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"the record cannot be read as numbers: {error}") from None
    count = samples.size
    if samples.ndim != 1 or count < 64:
        raise SpectrumError(f"need a one-dimensional record of at least 64 codes, got {samples.shape}")
    if not numpy.all(numpy.isfinite(samples)):
        raise SpectrumError("the record holds a value that is not a number")
    if (not isinstance(cycles, (int, numpy.integer)) or not 0 < cycles < count / 2
            or math.gcd(int(cycles), count) != 1):
        raise SpectrumError(f"{cycles} cycles in {count} samples is not coherent")

    # every bin but the last stands for two of the full spectrum
    spectrum = numpy.abs(numpy.fft.rfft(samples - samples.mean())) ** 2
    if count % 2 == 0:
        spectrum[-1] /= 2.0
    if spectrum[cycles] <= 0.0:
        raise SpectrumError("the record holds no tone")
    return spectrum


def harmonic_bins(count, cycles):
    """Bins of harmonics 2 to 10, folded into the first Nyquist zone."""
    bins = []
    for order in range(2, HIGHEST_HARMONIC + 1):
        alias = order * cycles % count
        bins.append(min(alias, count - alias))
    return bins


def _decibels(numerator, denominator, what):
    if numerator <= 0.0 or denominator <= 0.0:
        raise SpectrumError(f"the record holds no {what}, so the ratio is unbounded")
    return 10.0 * math.log10(numerator / denominator)


def sndr(codes, cycles):
    """SNDR in dB and ENOB. DC is left out, and every other bin counts as noise and distortion."""
    spectrum = power(codes, cycles)
    signal = spectrum[cycles]
    ratio_db = _decibels(signal, spectrum[1:].sum() - signal, "noise")
    return ratio_db, (ratio_db - 1.76) / 6.02


def snr(codes, cycles):
    """SNR in dB, leaving out DC and the harmonic bins."""
    spectrum = power(codes, cycles)
    noise = spectrum.copy()
    noise[[0, cycles] + harmonic_bins(len(codes), cycles)] = 0.0
    return _decibels(spectrum[cycles], noise.sum(), "noise")


def thd(codes, cycles):
    """Power of harmonics 2 to 10 over the tone's, in dB."""
    spectrum = power(codes, cycles)
    harmonics = spectrum[harmonic_bins(len(codes), cycles)].sum()
    return _decibels(harmonics, spectrum[cycles], "distortion")


def sfdr(codes, cycles):
    """Tone over the largest other bin but DC, in dB, harmonic or not."""
    spectrum = power(codes, cycles)
    spurs = spectrum.copy()
    spurs[[0, cycles]] = 0.0
    return _decibels(spectrum[cycles], spurs.max(), "spur")
