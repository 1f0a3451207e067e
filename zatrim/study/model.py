# ============================================================================
# model.py  Mixer model of a 2:1 analog multiplexer in numpy
# ============================================================================

import collections
import math

import numpy as np

BITS          = 8
QUANTISATION  = 6.02 * BITS + 1.76     # dB, SINAD of an ideal 8-bit converter
SAMPLES       = 16                     # per DAC period, above the 2 f_clk of the output
PERIODS       = 256                    # DAC periods in one coherent record

Mismatch = collections.namedtuple(
    "Mismatch", "signal_delay clock_delay gain", defaults=(0.0, 0.0, 0.0))
Result   = collections.namedtuple("Result", "signal image rest sinad_db")


class StudyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Lines
# ----------------------------------------------------------------------------
# A real signal is a dict of frequency (Hz, both signs) to complex amplitude.

def _sinc(x):
    return np.sinc(x)              # sin(pi x) / (pi x)


def dac_lines(frequency, clock, offset):
    """ZOH output of a DAC sampling cos(2 pi f t) at k / clock + OFFSET, below clock.

    The impulse train's lines sit at +-f + m clock; the hold weights them by
    sinc(nu T) exp(-j pi nu T). Only f and clock - f (and their negatives) are
    kept, the baseband and first image.
    """
    period = 1.0 / clock
    lines = {}
    for sign in (1, -1):
        for order in (0, -sign):
            nu = sign * frequency + order * clock
            amplitude = (0.5 * np.exp(-2j * np.pi * order * clock * offset)
                         * _sinc(nu * period) * np.exp(-1j * np.pi * nu * period))
            lines[nu] = lines.get(nu, 0) + amplitude
    return lines


def delayed(lines, delay, gain):
    return {nu: gain * amplitude * np.exp(-2j * np.pi * nu * delay)
            for nu, amplitude in lines.items()}


def window_lines(clock, centre):
    """Mean and fundamental of a 1/0 window, half a period wide, centred on CENTRE."""
    return {0.0: 0.5,
            clock: np.exp(-2j * np.pi * clock * centre) / np.pi,
            -clock: np.exp(2j * np.pi * clock * centre) / np.pi}


def multiply(first, second):
    product = {}
    for nu1, a1 in first.items():
        for nu2, a2 in second.items():
            nu = round(nu1 + nu2, 3)
            product[nu] = product.get(nu, 0) + a1 * a2
    return product


def path_lines(frequency, rate, index, mismatch):
    """Output lines of path INDEX (0 or 1) for a tone at FREQUENCY."""
    clock = rate / 2
    period = 1.0 / clock
    offset = index * period / 2
    delay = mismatch.signal_delay if index else 0.0
    gain = 1.0 + (mismatch.gain if index else 0.0)
    dac = delayed(dac_lines(frequency, clock, offset), delay, gain)
    return multiply(dac, window_lines(clock, offset + period / 2 + mismatch.clock_delay))


def tone_codes(frequency, rate):
    """Frequency to generate in each DAC, and whether DAC 2 is inverted.

    A lower-band tone is generated directly. An upper-band tone f_u is made,
    as in the paper, from f_clk - f_u in both DACs with DAC 2 inverted.
    """
    clock = rate / 2
    if not 0 < frequency < clock:
        raise StudyError(f"output frequency {frequency:g} Hz is outside the band 0 to {clock:g} Hz")
    if frequency <= clock / 2:
        return frequency, False
    return clock - frequency, True


# ----------------------------------------------------------------------------
# Closed form
# ----------------------------------------------------------------------------

def phasors(frequency, rate, mismatch=Mismatch()):
    """Wanted and image amplitudes at the output from the line algebra."""
    generated, inverted = tone_codes(frequency, rate)
    clock = rate / 2
    total = {}
    for index in (0, 1):
        sign = -1.0 if (inverted and index) else 1.0
        for nu, amplitude in path_lines(generated, rate, index, mismatch).items():
            total[nu] = total.get(nu, 0) + sign * amplitude
    image = clock - frequency
    wanted = abs(total.get(round(frequency, 3), 0))
    residue = abs(total.get(round(image, 3), 0))
    return wanted, residue


def image_ratio(frequency, rate, mismatch=Mismatch()):
    wanted, residue = phasors(frequency, rate, mismatch)
    if wanted == 0:
        raise StudyError(f"no wanted tone at {frequency:g} Hz")
    return residue / wanted


def delay_image_ratio(frequency, rate, delay):
    """Image-to-signal ratio for a lower-band tone and a delay on path 2, written out.

    With A = sinc(fT) exp(-j pi f T) / 2 and B = sinc((f - f_clk)T)
    exp(-j pi (f - f_clk) T) / 2 the two output lines are
      S = A/2 (1 + e^{-j 2 pi f tau}) - B/pi (1 + e^{-j 2 pi (f - f_clk) tau})
      I = B/2 (1 - e^{-j 2 pi (f - f_clk) tau}) - A/pi (1 - e^{-j 2 pi f tau})
    and the ratio is |I| / |S|.
    """
    clock = rate / 2
    if not 0 < frequency < clock / 2:
        raise StudyError("the written-out ratio holds for lower-band tones only")
    period = 1.0 / clock
    image = frequency - clock
    a = 0.5 * _sinc(frequency * period) * np.exp(-1j * np.pi * frequency * period)
    b = 0.5 * _sinc(image * period) * np.exp(-1j * np.pi * image * period)
    turn_f = np.exp(-2j * np.pi * frequency * delay)
    turn_i = np.exp(-2j * np.pi * image * delay)
    wanted = a / 2 * (1 + turn_f) - b / np.pi * (1 + turn_i)
    residue = b / 2 * (1 - turn_i) - a / np.pi * (1 - turn_f)
    return abs(residue) / abs(wanted)


# ----------------------------------------------------------------------------
# Sampled simulation
# ----------------------------------------------------------------------------

def waveform(frequency, rate, mismatch=Mismatch()):
    """Sampled multiplexer output over one coherent record."""
    generated, inverted = tone_codes(frequency, rate)
    clock = rate / 2
    times = np.arange(SAMPLES * PERIODS) / (SAMPLES * clock)
    output = np.zeros_like(times)
    for index in (0, 1):
        sign = -1.0 if (inverted and index) else 1.0
        period = 1.0 / clock
        offset = index * period / 2
        delay = mismatch.signal_delay if index else 0.0
        gain = 1.0 + (mismatch.gain if index else 0.0)
        dac = np.zeros_like(times)
        for nu, amplitude in dac_lines(generated, clock, offset).items():
            if nu > 0:
                dac += 2 * np.real(amplitude * np.exp(2j * np.pi * nu * (times - delay)))
        centre = offset + period / 2 + mismatch.clock_delay
        window = 0.5 + (2 / np.pi) * np.cos(2 * np.pi * clock * (times - centre))
        output += sign * gain * dac * window
    return times, output


def sinad(frequency, rate, mismatch=Mismatch(), samples=None):
    """Signal, image and SINAD in dB over the band below f_clk, by FFT."""
    clock = rate / 2
    if samples is None:
        _, samples = waveform(frequency, rate, mismatch)
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) != SAMPLES * PERIODS or not np.all(np.isfinite(samples)):
        raise StudyError("the record is not a finite waveform of one coherent length")
    spectrum = np.abs(np.fft.rfft(samples)) / len(samples)
    resolution = clock / PERIODS
    signal_bin = frequency / resolution
    if abs(signal_bin - round(signal_bin)) > 1e-6:
        raise StudyError(f"{frequency:g} Hz is not on a bin of the coherent record")
    signal_bin = int(round(signal_bin))
    band = np.arange(1, PERIODS)
    noise = [index for index in band if index != signal_bin]
    signal = 2 * spectrum[signal_bin]
    rest = math.sqrt(sum((2 * spectrum[index]) ** 2 for index in noise))
    image = 2 * spectrum[PERIODS - signal_bin]
    if rest == 0:
        return Result(signal, image, rest, math.inf)
    return Result(signal, image, rest, 20 * math.log10(signal / rest))


# ----------------------------------------------------------------------------
# Resolution
# ----------------------------------------------------------------------------

def enob(sinad_db):
    return (sinad_db - 1.76) / 6.02


def with_quantisation(result, ideal_signal, reference=QUANTISATION):
    """SINAD in dB of RESULT with the noise of an ideal converter added.

    The converter's noise is fixed against the tone of a matched multiplexer
    (IDEAL_SIGNAL), so a mismatch that only shrinks the tone still costs
    resolution.
    """
    noise = ideal_signal ** 2 * 10 ** (-reference / 10) + result.rest ** 2
    if result.signal <= 0:
        raise StudyError("the wanted tone has vanished")
    return 10 * math.log10(result.signal ** 2 / noise)


def loss(frequency, rate, mismatch, bits=BITS):
    """ENoB lost by MISMATCH against an ideal converter of BITS, at one frequency."""
    reference = 6.02 * bits + 1.76
    ideal = sinad(frequency, rate, Mismatch())
    result = sinad(frequency, rate, mismatch)
    return bits - enob(with_quantisation(result, ideal.signal, reference))


def band(rate, step=1):
    """Coherent output frequencies across the band, f_n itself left out."""
    clock = rate / 2
    resolution = clock / PERIODS
    return [index * resolution for index in range(step, PERIODS, step) if 2 * index != PERIODS]
