"""The noise and ISI model of the receiver: the eye and the BER at the last CTLE stage for PRBS light.

The equations are stated in doc/model.rst. The response h is sampled on the lines k / (N T) of the
periodic pattern, N bits of T each, so that the periodic steady state is exact for a linear chain.
"""

import numpy as np
from scipy.optimize import brentq
from scipy.special import log_ndtr, logsumexp

Q_TARGET = 7.03
LOG_BER_TARGET = float(log_ndtr(-Q_TARGET))
PHASES = 80
LATENCY_UI = 4
WINDOW_UI = 0.1


class ModelError(Exception):
    pass


def bit_spectrum(f, ui, edge_ui):
    """Fourier transform of one bit of height 1, from 0 to ui between half heights, with linear edges of edge_ui UI."""
    return ui * np.sinc(f * ui) * np.sinc(f * edge_ui * ui) * np.exp(-1j * np.pi * f * ui)


def pulse_response(h, ui, bits, edge_ui, dc=0.0, phases=PHASES):
    """p(t) of one bit in every period of bits*ui, at phases points per UI from the bit's leading half height.

    h holds the response on the lines k / (bits ui), k = 1 .. len(h); dc is its value at zero frequency.
    p(t) = sum_k c_k H(f_k) exp(j 2 pi f_k t), with c_k the bit's Fourier series coefficients.
    """
    h = np.asarray(h, dtype=complex)
    count = bits * phases
    if len(h) >= count // 2:
        raise ModelError(f"{len(h)} lines need more than {phases} phases a UI")
    period = bits * ui
    f = np.arange(1, len(h) + 1) / period
    coefficients = np.zeros(count // 2 + 1, dtype=complex)
    coefficients[0] = dc * ui / period
    coefficients[1:len(h) + 1] = bit_spectrum(f, ui, edge_ui) / period * h
    return np.fft.irfft(coefficients * count, count)


def cursors(pulse, bits, delay, phases=PHASES):
    """h_m = p(t_s + m T), m = 0 .. bits-1, at the sampling delay t_s = delay T / phases after the bit starts."""
    pulse = np.asarray(pulse)
    return pulse[(delay + np.arange(bits) * phases) % len(pulse)]


def levels(cursor, pattern):
    """v_n = sum_m h_m b_(n-m) over the periodic pattern."""
    pattern = np.asarray(pattern, dtype=float)
    return np.real(np.fft.ifft(np.fft.fft(pattern) * np.fft.fft(cursor)))


def opening(values, pattern):
    """Vertical eye: the least one less the greatest zero."""
    pattern = np.asarray(pattern)
    return values[pattern == 1].min() - values[pattern == 0].max()


def isi(cursor, baseline=0.0):
    """Peak distortion: the sum of the other cursors' magnitudes about a baseline."""
    return np.abs(np.asarray(cursor[1:]) - baseline).sum()


def log_ber(values, pattern, amplitude, sigma, offset):
    """ln of the BER averaged over the pattern, Q((s_n A v_n - v_os) / sigma), with s_n the sign of bit n."""
    sign = np.where(np.asarray(pattern) == 1, 1.0, -1.0)
    margins = (sign * amplitude * values - offset) / sigma
    return float(logsumexp(log_ndtr(-margins)) - np.log(len(margins)))


def amplitude_at_target(values, pattern, sigma, offset):
    """The least amplitude at which the BER reaches Q(7.03), or infinity for an eye that never opens."""
    sign = np.where(np.asarray(pattern) == 1, 1.0, -1.0)
    worst = (sign * values).min()
    if worst <= 0:
        return np.inf
    # at this amplitude the worst level sits on the offset, so the BER is far above the target
    low = offset / worst
    high = max(low, 1e-30) * 2 + Q_TARGET * sigma / worst
    for _ in range(200):
        if log_ber(values, pattern, high, sigma, offset) < LOG_BER_TARGET:
            break
        high *= 2
    else:
        raise ModelError("no amplitude reaches the target BER")
    return brentq(lambda a: log_ber(values, pattern, a, sigma, offset) - LOG_BER_TARGET, low, high, xtol=1e-15, rtol=1e-9)


def best_phase_eye(pulse, pattern, phases=PHASES):
    """(delay, opening, cursors) at the sampling delay of the largest vertical eye, within LATENCY_UI of the bit's start."""
    bits = len(pattern)
    eyes = [opening(levels(cursors(pulse, bits, p, phases), pattern), pattern) for p in range(LATENCY_UI * phases)]
    best = int(np.argmax(eyes))
    return best, eyes[best], cursors(pulse, bits, best, phases)


def sensitivity(pulse, pattern, sigma, offset, phases=PHASES):
    """(amplitude, delay): the least peak-to-peak input at which the BER reaches Q(7.03), over the sampling delay."""
    if sigma <= 0 or offset < 0:
        raise ModelError("the noise must be positive and the offset not negative")
    bits = len(pattern)
    found = [amplitude_at_target(levels(cursors(pulse, bits, p, phases), pattern), pattern, sigma, offset)
             for p in range(LATENCY_UI * phases)]
    best = int(np.argmin(found))
    if not np.isfinite(found[best]):
        raise ModelError("the eye is closed at every sampling delay")
    return found[best], best


def window_steps(phases=PHASES, window_ui=WINDOW_UI):
    """The window's half width in steps of 1/phases UI, which must be a whole number of them."""
    steps = round(window_ui * phases)
    if steps < 1 or abs(steps - window_ui * phases) > 1e-9:
        raise ModelError(f"a window of {window_ui:g} UI is not a whole number of steps at {phases} phases a UI")
    return steps


def window_sensitivity(pulse, pattern, sigma, offset, delay, phases=PHASES, window_ui=WINDOW_UI):
    """(amplitude, delay): the worst least amplitude over the sampling delays within window_ui of delay.

    A sampler sits where its clock puts it, so this is the sensitivity of one whose phase may lie
    anywhere within the window about the best delay.
    """
    if sigma <= 0 or offset < 0:
        raise ModelError("the noise must be positive and the offset not negative")
    steps = window_steps(phases, window_ui)
    bits = len(pattern)
    delays = np.arange(delay - steps, delay + steps + 1)
    found = [amplitude_at_target(levels(cursors(pulse, bits, p, phases), pattern), pattern, sigma, offset) for p in delays]
    worst = int(np.argmax(found))
    if not np.isfinite(found[worst]):
        raise ModelError(f"the eye is closed within {window_ui:g} UI of the best sampling delay")
    return found[worst], int(delays[worst])


def ber_curve(pulse, pattern, sigma, offset, amplitudes, delay, phases=PHASES):
    """log10 BER at one sampling delay for each amplitude."""
    values = levels(cursors(pulse, len(pattern), delay, phases), pattern)
    return np.array([log_ber(values, pattern, a, sigma, offset) for a in amplitudes]) / np.log(10)
