"""The front end's block records, as the model reads them, and the figures that it draws from them."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from measure import prbs
from measure.record import RecordError, read
from model import link

RESPONSIVITY = 51e-3
LIGHT_PER_VOLT = 1e-3
EXTINCTION_DB = 10.0
OFFSET_A = 2e-6
BAND_LOW = 10e6
FULL_BAND = 20e9
BITS = 127
LINES_PER_RATE = 8
CHARGE = 1.602176634e-19    # elementary charge, C
IONIZATION_RATIO = 0.2      # k of McIntyre's excess noise factor, an assumption not measured on this diode
MILLIWATT = 1e-3

RESPONSE_COLUMNS = ["frequency", "ipd_re", "ipd_im", "tia_re", "tia_im", "ctle_re", "ctle_im"]
CTLE_NOISE_COLUMNS = ["frequency", "onoise_spectrum"]
LA_NOISE_COLUMNS = ["frequency", "inoise_spectrum"]
_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


@dataclass
class FrontEnd:
    """The front end at one corner, rate setting and operating point."""
    rate: float
    frequency: np.ndarray
    ladder: np.ndarray          # H_pd(f): photocurrent over its value at DC for the same light
    transimpedance: np.ndarray  # Z_tia(f): the TIA's differential output over the photocurrent, ohm
    equalizer: np.ndarray       # A_ctle(f): the last CTLE stage over the TIA's output
    ctle_noise: float           # rms output noise at the last CTLE stage, 10 MHz to the bit rate, V
    la_noise: float             # rms input-referred noise of the LA over the same band, V
    ctle_noise_full: float      # the same from 10 MHz to FULL_BAND, V
    la_noise_full: float
    multiplication: float = 1.0  # M: the diode's current over its primary photocurrent
    shot_noise: float = 0.0      # rms multiplied shot noise at the last CTLE stage over the band, V
    shot_noise_full: float = 0.0

    @property
    def response(self):
        """M H_pd(f) Z_tia(f) A_ctle(f), volts at the last CTLE stage per ampere of primary photocurrent."""
        return self.multiplication * self.ladder * self.transimpedance * self.equalizer

    @property
    def sigma(self):
        """The model's noise: the CTLE's, the LA's and the shot noise, uncorrelated, in quadrature, V."""
        return float(np.hypot(np.hypot(self.ctle_noise, self.la_noise), self.shot_noise))

    @property
    def sigma_full(self):
        """The same over the full band, 10 MHz to FULL_BAND, for comparison, V."""
        return float(np.hypot(np.hypot(self.ctle_noise_full, self.la_noise_full), self.shot_noise_full))

    @property
    def midband(self):
        """sqrt(10 MHz x bit rate): the noise band's middle on a log scale."""
        return float(np.sqrt(BAND_LOW * self.rate))

    @property
    def zt_mid(self):
        """|Z_tia A_ctle| at the midband frequency, ohm."""
        magnitude = np.abs(self.transimpedance * self.equalizer)
        return float(np.exp(np.interp(np.log(self.midband), np.log(self.frequency), np.log(magnitude))))

    @property
    def offset(self):
        """The specification's residual offset of 2 uA referred through the midband transimpedance, V."""
        return OFFSET_A * self.zt_mid


def lines(rate):
    """(f1, count): the lines k f1 of the periodic PRBS7 pattern that the AC run must hold, up to 8 times the bit rate."""
    f1 = rate / BITS
    return f1, BITS * LINES_PER_RATE


def mean_current(ipp):
    """Mean photocurrent of an input of ipp peak to peak at 10 dB extinction."""
    zero, one = prbs.levels(ipp, EXTINCTION_DB)
    return (zero + one) / 2


def excess_noise(m, k=IONIZATION_RATIO):
    """McIntyre's excess noise factor F(M) = k M + (1 - k)(2 - 1/M)."""
    return k * m + (1 - k) * (2 - 1 / m)


def shot_density(primary, m=1.0, k=IONIZATION_RATIO):
    """The multiplied shot noise of a mean primary photocurrent, 2 q M^2 F(M) I, in A^2/Hz of diode current."""
    return 2 * CHARGE * m ** 2 * excess_noise(m, k) * primary


def dbm(watts):
    """Optical power in dBm, 1 mW at 0 dBm."""
    return 10 * np.log10(watts / MILLIWATT)


def oma_dbm(ipp, responsivity=RESPONSIVITY):
    """The optical modulation amplitude of a peak-to-peak primary photocurrent, in dBm."""
    return float(dbm(ipp / responsivity))


def figure(log_path, name):
    """A 'name = number' line of a block run's log."""
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {log_path}: {error.strerror}") from None
    values = [m.group(2) for m in map(_FIGURE.match, text.splitlines()) if m and m.group(1) == name]
    if len(values) != 1:
        raise RecordError(f"{log_path}: {len(values)} lines '{name} = number', expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise RecordError(f"{log_path}: '{name} = {values[0]}' is not a number") from None
    if not np.isfinite(value) or value <= 0:
        raise RecordError(f"{log_path}: {name} = {value} is not a positive figure")
    return value


def density(path, columns, top):
    """(frequency, density) of a noise density record (V/sqrt(Hz)) that spans 10 MHz to top."""
    data = read(path, columns)
    frequency, values = data[:, 0], data[:, 1]
    if len(data) < 100 or not np.isclose(frequency[0], BAND_LOW, rtol=1e-6) or not np.isclose(frequency[-1], top, rtol=1e-6):
        raise RecordError(f"{path}: {len(data)} points from {frequency[0]:.6e} to {frequency[-1]:.6e} Hz, "
                          f"expected 100 or more over the band {BAND_LOW:.6e} to {top:.6e} Hz")
    if np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: the frequencies do not rise")
    if np.any(values <= 0):
        raise RecordError(f"{path}: a density that is not positive")
    return frequency, values


def band_rms(path, columns, top):
    """sqrt of the integral of a noise density record from 10 MHz to top, by the trapezoid rule."""
    frequency, values = density(path, columns, top)
    return float(np.sqrt(trapezoid(values ** 2, frequency)))


def load(rate, response_path, ctle_noise_path, la_noise_path, ctle_full_path, la_full_path, multiplication=1.0):
    """The front end from its block records: the AC run's lines and the two noise densities, to the bit rate and to FULL_BAND.

    The records are per volt of light; the ladder's photocurrent at DC is M times the primary, 51 uA a volt.
    """
    data = read(response_path, RESPONSE_COLUMNS)
    f1, count = lines(rate)
    expected = f1 * np.arange(1, count + 1)
    if len(data) != count or not np.allclose(data[:, 0], expected, rtol=1e-4):
        raise RecordError(f"{response_path}: the frequencies are not the {count} lines k x {f1:.6e} Hz")
    ipd = data[:, 1] + 1j * data[:, 2]
    tia = data[:, 3] + 1j * data[:, 4]
    ctle = data[:, 5] + 1j * data[:, 6]
    if np.any(ipd == 0) or np.any(tia == 0):
        raise RecordError(f"{response_path}: a block passes nothing at some line")
    dc_current = multiplication * RESPONSIVITY * LIGHT_PER_VOLT
    return FrontEnd(rate=rate, frequency=data[:, 0], ladder=ipd / dc_current, transimpedance=tia / ipd,
                    equalizer=ctle / tia, ctle_noise=band_rms(ctle_noise_path, CTLE_NOISE_COLUMNS, rate),
                    la_noise=band_rms(la_noise_path, LA_NOISE_COLUMNS, rate),
                    ctle_noise_full=band_rms(ctle_full_path, CTLE_NOISE_COLUMNS, FULL_BAND),
                    la_noise_full=band_rms(la_full_path, LA_NOISE_COLUMNS, FULL_BAND), multiplication=multiplication)


def diode_response(sweep_path, frequency, multiplication=1.0):
    """|H_pd Z_tia A_ctle|^2 at the given frequencies, V^2 at the last CTLE stage per A^2 of diode current.

    From the logarithmic AC sweep, per volt of light, interpolated on log scales; H_pd is 1 at DC.
    """
    data = read(sweep_path, RESPONSE_COLUMNS)
    if data[0, 0] > frequency[0] * (1 + 1e-6) or data[-1, 0] < frequency[-1] * (1 - 1e-6):
        raise RecordError(f"{sweep_path}: the sweep from {data[0, 0]:.6e} to {data[-1, 0]:.6e} Hz does not span "
                          f"{frequency[0]:.6e} to {frequency[-1]:.6e} Hz")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{sweep_path}: the frequencies do not rise")
    power = (data[:, 5] ** 2 + data[:, 6] ** 2) / (multiplication * RESPONSIVITY * LIGHT_PER_VOLT) ** 2
    if np.any(power <= 0):
        raise RecordError(f"{sweep_path}: the last CTLE stage passes nothing at some frequency")
    return np.exp(np.interp(np.log(frequency), np.log(data[:, 0]), np.log(power)))


def shot_rms(sweep_path, grid_path, top, current_density, multiplication=1.0):
    """sqrt of the integral of S_i |H_pd Z_tia A_ctle|^2 over a noise record's frequencies, 10 MHz to top.

    S_i is the shot noise's density in A^2/Hz of diode current; the integral is the trapezoid rule's.
    """
    frequency, _ = density(grid_path, CTLE_NOISE_COLUMNS, top)
    values = current_density * diode_response(sweep_path, frequency, multiplication)
    return float(np.sqrt(trapezoid(values, frequency)))


def pulse(front):
    """The single-bit response of the light's PRBS7 pattern with 0.3 UI edges, per ampere peak to peak.

    The cancellation loop holds the mean differential output at zero, so the line at zero frequency carries nothing.
    """
    return link.pulse_response(front.response, 1 / front.rate, BITS, prbs.EDGE_UI, dc=0.0)


def pattern():
    return np.asarray(prbs.prbs7(BITS))


def analyse(front):
    """Sensitivity, eye and noise figures of one front end.

    sens_a is at the best sampling delay; sens_window_a the worst within WINDOW_UI of it; sens_no_offset_a
    the best without the offset term.
    """
    shape = pulse(front)
    bits = pattern()
    amplitude, delay = link.sensitivity(shape, bits, front.sigma, front.offset)
    window, window_delay = link.window_sensitivity(shape, bits, front.sigma, front.offset, delay)
    no_offset, _ = link.sensitivity(shape, bits, front.sigma, 0.0)
    best, eye, cursor = link.best_phase_eye(shape, bits)
    if cursor[0] <= 0 or eye <= 0:
        raise link.ModelError("the chain's eye at the last CTLE stage is closed or inverted")
    # the loop removes the pattern's mean, which shifts every cursor alike and leaves the eye as it is
    baseline = float(np.mean(cursor[1:]))
    return {"sens_a": amplitude, "delay": delay, "sens_window_a": window, "window_ui": (window_delay - delay) / link.PHASES,
            "sens_no_offset_a": no_offset, "eye_v_per_a": eye, "main_v_per_a": float(cursor[0] - baseline),
            "isi_v_per_a": link.isi(cursor, baseline), "sigma_v": front.sigma, "offset_v": front.offset, "zt_ohm": front.zt_mid,
            "pulse": shape}
