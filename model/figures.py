"""Static and dynamic figures of a converter from its codes."""
import math

import numpy as np

CODES = 256


class FigureError(Exception):
    pass


def ramp(first_lsb=-16.0, last_lsb=CODES + 16.0, per_lsb=32):
    """Inputs of a slow ramp in LSB, per_lsb points to an LSB."""
    count = int(round((last_lsb - first_lsb) * per_lsb)) + 1
    return np.linspace(first_lsb, last_lsb, count)


def missing_codes(codes):
    """Codes from 0 to 255 that a ramp never gave."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise FigureError("no codes")
    if np.any((codes < 0) | (codes >= CODES)):
        raise FigureError(f"codes outside 0 to {CODES - 1}")
    return sorted(set(range(CODES)) - set(codes.tolist()))


def linearity(inputs_lsb, codes):
    """DNL and INL of codes 1 to 254 from a ramp, in LSB: widths from the code histogram, INL endpoint-fit.

    The ramp must be monotonic and reach below code 1 and above code 254."""
    inputs_lsb, codes = np.asarray(inputs_lsb, dtype=float), np.asarray(codes)
    if inputs_lsb.shape != codes.shape or inputs_lsb.size < 2:
        raise FigureError("inputs and codes differ in length")
    step = np.diff(inputs_lsb)
    if np.any(step <= 0) or not np.allclose(step, step[0]):
        raise FigureError("the ramp is not evenly rising")
    if codes.min() > 0 or codes.max() < CODES - 1:
        raise FigureError("the ramp does not reach both end codes")
    counts = np.bincount(codes, minlength=CODES)[1:CODES - 1]
    widths = counts * step[0]
    dnl = widths / widths.mean() - 1.0
    inl = np.concatenate([[0.0], np.cumsum(dnl)[:-1]])
    inl -= np.linspace(inl[0], inl[-1], len(inl))
    return dnl, inl


def coherent_sine(points=4096, rate_hz=2e6, near_hz=0.45e6, amplitude_dbfs=-1.0, full_scale=1.2):
    """Inputs (V) of a sine on an odd bin near near_hz, and that bin."""
    cycles = int(round(near_hz / rate_hz * points))
    if cycles % 2 == 0:
        cycles += 1
    while math.gcd(cycles, points) != 1:
        cycles += 2
    amplitude = full_scale / 2 * 10 ** (amplitude_dbfs / 20)
    phase = 2 * np.pi * cycles * np.arange(points) / points
    return full_scale / 2 + amplitude * np.sin(phase + 0.1), cycles


def sndr_db(codes, signal_bin):
    """SNDR of a coherent record: signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 8 or not 0 < signal_bin < codes.size // 2:
        raise FigureError("record too short or signal bin out of range")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise FigureError("no signal in the record")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def ideal_sndr_db(bits=8, amplitude_dbfs=-1.0):
    return 6.02 * bits + 1.76 + amplitude_dbfs
