# =============================================================================
# spectrum.py   SNDR of a bitstream from a coherent tone
# =============================================================================

import numpy as np

SAMPLES = 65536
CYCLES = 53
OSR = 128

# Hann leaves a DC offset in bins 0 and 1 and a coherent tone in its own bin
# and the two beside it.
DC_BINS = 3
TONE_HALF_WIDTH = 1


class SpectrumError(ValueError):
    pass


def tone(amplitude, cycles=CYCLES, samples=SAMPLES):
    """Coherent sine in units of full scale."""
    if cycles <= 0 or cycles >= samples // 2:
        raise SpectrumError(f"{cycles} cycles do not fit {samples} samples")
    n = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * cycles * n / samples)


def band_edge(samples, osr=OSR):
    """Last bin inside the signal band."""
    return samples // (2 * osr)


def power_spectrum(sequence):
    x = np.asarray(sequence, dtype=float)
    if x.ndim != 1 or x.size < 64:
        raise SpectrumError("need a one-dimensional sequence of at least 64 samples")
    if not np.all(np.isfinite(x)):
        raise SpectrumError("the sequence holds a value that is not finite")
    window = np.hanning(x.size + 1)[:-1]
    return np.abs(np.fft.rfft((x - x.mean()) * window)) ** 2


def sndr_db(sequence, cycles=CYCLES, osr=OSR):
    """In-band signal to noise and distortion ratio of a coherent tone."""
    spectrum = power_spectrum(sequence)
    edge = band_edge(len(sequence), osr)
    if not DC_BINS + TONE_HALF_WIDTH <= cycles <= edge - TONE_HALF_WIDTH:
        raise SpectrumError(f"a tone of {cycles} cycles lies outside the band's bins {DC_BINS} to {edge}")
    tone_bins = slice(cycles - TONE_HALF_WIDTH, cycles + TONE_HALF_WIDTH + 1)
    signal = spectrum[tone_bins].sum()
    band = spectrum[DC_BINS:edge + 1].sum()
    noise = band - signal
    if signal <= 0 or noise <= 0:
        raise SpectrumError("no signal or no noise in the band")
    return 10 * np.log10(signal / noise)


def bipolar(bits):
    """Bits 0 and 1 as levels -1 and +1."""
    bits = np.asarray(bits)
    if not np.all((bits == 0) | (bits == 1)):
        raise SpectrumError("bits must be 0 or 1")
    return 2.0 * bits - 1.0


def amplitudes_dbfs(start=-10.0, stop=0.0, step=0.5):
    count = int(round((stop - start) / step)) + 1
    return np.linspace(start, stop, count)


def sweep(modulator, levels_dbfs, cycles=CYCLES, samples=SAMPLES, osr=OSR):
    """SNDR at each amplitude; modulator maps an input sequence to bits."""
    results = []
    for level in levels_dbfs:
        bits = modulator(tone(10 ** (level / 20), cycles, samples))
        results.append(sndr_db(bipolar(bits), cycles, osr))
    return np.array(results)


def peak(levels_dbfs, sndr):
    """Highest SNDR and the amplitude where it falls."""
    sndr = np.asarray(sndr, dtype=float)
    if sndr.size == 0 or sndr.size != len(levels_dbfs):
        raise SpectrumError("no sweep to take a peak from")
    if not np.all(np.isfinite(sndr)):
        raise SpectrumError("the sweep holds a value that is not finite")
    index = int(np.argmax(sndr))
    return float(sndr[index]), float(levels_dbfs[index])
