# ==============================================================================
# model.py  macro model of the discriminator's errors and noise
# ==============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator
from scipy.optimize import brentq

from nq import measure, trim

ROOT = Path(__file__).resolve().parents[2]

CENTRE_HZ     = 10.700e6
BLOCK_HZ      = 10.7e6
TONE_HZ       = 1e3
AUDIO_BAND_HZ = (20.0, 15e3)
NOMINAL_INPUT = 0.010
CODES         = 32
NOMINAL_CODE  = 15

# The envelope runs over one period of the tone, so every spectrum below is a
# line spectrum and the FFT filtering is exact in steady state. 2048 points
# put the envelope's band at +-1.02 MHz, far beyond a 75 kHz deviation.
ENVELOPE_POINTS = 2048


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass
class Resonator:
    rm: float
    lm: float
    cm: float
    c0: float


@dataclass
class Limiter:
    input_v: np.ndarray        # source peak
    top_v: np.ndarray          # fundamental at the bridge top, peak
    top_rad: np.ndarray        # its phase against the source


@dataclass
class Bridge:
    r1: float
    r2: float
    r3: np.ndarray             # one value a code
    y_a: complex               # shunt at tap A at BLOCK_HZ, beyond R2
    y_b: complex               # shunt at tap B at BLOCK_HZ, beyond the resonator
    resonator: Resonator


@dataclass
class Comparator:
    drive_v: float             # top amplitude of the comparator run
    delta_rad: np.ndarray      # port input phase difference, both ports at scale 1
    gilbert_v: np.ndarray      # Gilbert output, mean
    low_scale: float           # the reduced scale of both port inputs
    low_delta_rad: np.ndarray
    low_gilbert_v: np.ndarray
    port_ratio: float          # RF over LO port input amplitude in that run
    rf_delay_per_neper: float  # RF port phase against ln(amplitude)


@dataclass
class Buffer:
    freq_hz: np.ndarray
    response: np.ndarray       # audio over the Gilbert output difference
    static_in_v: np.ndarray
    static_out_v: np.ndarray


@dataclass
class Noise:
    port_freq_hz: np.ndarray
    lo_v2_per_hz: np.ndarray           # at the port output
    rf_v2_per_hz: np.ndarray
    lo_in_v2_per_hz: np.ndarray        # referred to the top node
    rf_in_v2_per_hz: np.ndarray
    limiter_freq_hz: np.ndarray
    limiter_v2_per_hz: np.ndarray      # at the first stage's output
    limiter_in_v2_per_hz: np.ndarray   # referred to the source
    audio_freq_hz: np.ndarray
    audio_v2_per_hz: np.ndarray


@dataclass
class Params:
    limiter: Limiter
    bridge: Bridge
    comparator: Comparator
    buffer: Buffer
    noise: Noise


def read_resonator(path=ROOT / "benches" / "models" / "bvd_resonator.spice"):
    """The bench's Butterworth-Van Dyke values, from the same file the decks include."""
    text = measure.read_text(path, "resonator model")
    values = {}
    for line in text.splitlines():
        found = re.match(r"^\s*(rm|lm|cm|c0)\s+\S+\s+\S+\s+(\S+)\s*$", line, re.I)
        if found:
            values[found.group(1).lower()] = spice_number(found.group(2))
    if sorted(values) != ["c0", "cm", "lm", "rm"]:
        raise ModelError(f"{path}: rm, lm, cm and c0 are not all there ({sorted(values)})")
    return Resonator(**values)


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not found:
        raise ModelError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * scale.get(found.group(2) or "", 1.0)


def finite_array(value, what, size=None, rising=False):
    try:
        array = np.asarray(value, dtype=complex if np.iscomplexobj(value) else float)
    except (TypeError, ValueError):
        raise ModelError(f"{what} holds values that are not numbers") from None
    if array.ndim != 1 or array.size < 2:
        raise ModelError(f"{what} must be a list of at least two values")
    if size is not None and array.size != size:
        raise ModelError(f"{what} has {array.size} values, {size} expected")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{what} holds a value that is not finite")
    if rising and not np.all(np.diff(array.real) > 0):
        raise ModelError(f"{what} must rise at every value")
    return array


def finite_number(value, what, positive=False):
    try:
        number = complex(value) if isinstance(value, complex) else float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ModelError(f"{what} is not finite")
    if positive and not number.real > 0:
        raise ModelError(f"{what} must be positive, got {number}")
    return number


def check(params):
    """Every array finite, of matching length and ordered where the model interpolates."""
    limiter, bridge, comparator = params.limiter, params.bridge, params.comparator
    buffer, noise = params.buffer, params.noise

    finite_array(limiter.input_v, "limiter input levels", rising=True)
    finite_array(limiter.top_v, "top amplitudes", size=len(limiter.input_v))
    finite_array(limiter.top_rad, "top phases", size=len(limiter.input_v))
    for name in ("r1", "r2"):
        finite_number(getattr(bridge, name), f"bridge {name}", positive=True)
    if np.any(finite_array(bridge.r3, "R3 of every code", size=CODES) <= 0):
        raise ModelError("R3 must be positive at every code")
    finite_number(bridge.y_a, "tap A shunt")
    finite_number(bridge.y_b, "tap B shunt")
    finite_number(comparator.drive_v, "comparator drive", positive=True)
    finite_array(comparator.delta_rad, "comparator phases", rising=True)
    finite_array(comparator.gilbert_v, "comparator outputs", size=len(comparator.delta_rad))
    finite_array(comparator.low_delta_rad, "reduced-scale phases", rising=True)
    finite_array(comparator.low_gilbert_v, "reduced-scale outputs", size=len(comparator.low_delta_rad))
    if not 0 < finite_number(comparator.low_scale, "reduced scale") < 1:
        raise ModelError(f"the reduced scale must lie between 0 and 1, got {comparator.low_scale}")
    finite_number(comparator.port_ratio, "port ratio", positive=True)
    finite_number(comparator.rf_delay_per_neper, "RF port AM-to-PM")
    finite_array(buffer.freq_hz, "buffer frequencies", rising=True)
    finite_array(buffer.response, "buffer response", size=len(buffer.freq_hz))
    finite_array(buffer.static_in_v, "buffer static input", rising=True)
    finite_array(buffer.static_out_v, "buffer static output", size=len(buffer.static_in_v))
    spectra = {"port": ("lo_v2_per_hz", "rf_v2_per_hz", "lo_in_v2_per_hz", "rf_in_v2_per_hz"),
               "limiter": ("limiter_v2_per_hz", "limiter_in_v2_per_hz"), "audio": ("audio_v2_per_hz",)}
    for prefix, names in spectra.items():
        freq = finite_array(getattr(noise, f"{prefix}_freq_hz"), f"{prefix} noise frequencies", rising=True)
        for name in names:
            density = finite_array(getattr(noise, name), f"{name} noise", size=freq.size)
            if np.any(density < 0) or (name.endswith("in_v2_per_hz") and np.any(density == 0)):
                raise ModelError(f"{name} noise must be positive")
    return params


# ------------------------------------------------------------------------------
# Bridge
# ------------------------------------------------------------------------------

def resonator_impedance(resonator, freq_hz):
    omega = 2 * np.pi * np.asarray(freq_hz, dtype=float)
    motional = resonator.rm + 1j * omega * resonator.lm + 1 / (1j * omega * resonator.cm)
    return 1 / (1j * omega * resonator.c0 + 1 / motional)


def shunt(y_at_block, freq_hz):
    """A shunt given at BLOCK_HZ as a conductance and a capacitance."""
    return y_at_block.real + 1j * y_at_block.imag * np.asarray(freq_hz, dtype=float) / BLOCK_HZ


def tap_a(bridge, freq_hz):
    lower = 1 / (1 / bridge.r2 + shunt(bridge.y_a, freq_hz))
    return lower / (bridge.r1 + lower)


def tap_b(bridge, freq_hz, code, resonator=True):
    admittance = shunt(bridge.y_b, freq_hz)
    if resonator:
        admittance = admittance + 1 / resonator_impedance(bridge.resonator, freq_hz)
    lower = 1 / admittance
    return lower / (bridge.r3[code] + lower)


def port_ratio(bridge, freq_hz, code):
    """RF port input over LO port input: (tap B - tap A) / (top - tap A)."""
    a = tap_a(bridge, freq_hz)
    return (tap_b(bridge, freq_hz, code) - a) / (1 - a)


def shunts_from_ratios(r_arm, r3, ratio_shorted, ratio_open):
    """Tap shunts from the port ratio with res at AC ground and with res open.

    With res grounded tap B is zero, so the ratio is -k_a / (1 - k_a); with
    res open tap B sees its own shunt alone. R1 = R2 = r_arm / 2."""
    r1 = r2 = r_arm / 2
    k_a = ratio_shorted / (ratio_shorted - 1)
    y_a = (1 / k_a - 1) / r1 - 1 / r2
    k_b = ratio_open * (1 - k_a) + k_a
    y_b = (1 / k_b - 1) / r3
    return r1, r2, complex(y_a), complex(y_b)


def core_admittance(bridge, freq_hz, code):
    """Admittance matrix of the core at its top and res pins, with no resonator.

    The bridge run gives no shunt at the top pin itself (the LO coupling and
    the trim array's wiring there), so none is counted."""
    arm = 1 / (bridge.r1 + 1 / (1 / bridge.r2 + shunt(bridge.y_a, freq_hz)))
    link = 1 / bridge.r3[code]
    return np.array([[arm + link, -link], [-link, link + shunt(bridge.y_b, freq_hz)]])


def bridge_from_blocks(found, resonator=None):
    """The bridge's parameters from the bridge block's R3 law and port ratios."""
    r3 = finite_array(found.r3_ohm, "R3 of every code", size=CODES)
    r1, r2, y_a, y_b = shunts_from_ratios(finite_number(found.r_arm_ohm, "ratio arm", positive=True),
                                          r3[NOMINAL_CODE], complex(found.ratio_shorted), complex(found.ratio_open))
    return Bridge(r1=r1, r2=r2, r3=r3, y_a=y_a, y_b=y_b, resonator=resonator or read_resonator())


# ------------------------------------------------------------------------------
# Drive harmonics in the comparator run
# ------------------------------------------------------------------------------

@dataclass
class Drive:
    freq_hz: np.ndarray        # band centre and edges, rising
    shares: dict               # order: complex share of the top fundamental at each frequency


@dataclass
class RunHarmonics:
    freq_hz: np.ndarray        # the frequency that each step stands for
    top: dict                  # order: source phasor at the top, per volt of fundamental
    res: dict                  # order: the same at res


def check_drive(drive):
    freq = finite_array(drive.freq_hz, "harmonic frequencies", rising=True)
    if not drive.shares:
        raise ModelError("the drive holds no harmonics")
    for order, share in drive.shares.items():
        if isinstance(order, bool) or not isinstance(order, int) or order < 2:
            raise ModelError(f"harmonic order {order!r} is not a whole number above 1")
        try:
            share = np.asarray(share, dtype=complex)
        except (TypeError, ValueError):
            raise ModelError(f"top harmonic {order} holds values that are not numbers") from None
        values = finite_array(share, f"top harmonic {order}", size=freq.size)
        if np.any(np.abs(values) >= 0.5):
            raise ModelError(f"top harmonic {order} reaches {np.max(np.abs(values)):.3g} of the fundamental")
    return drive


def share_at(drive, order, freq_hz):
    """A harmonic's share at any frequency of the drive's band, by the parabola through its points."""
    points = np.asarray(drive.freq_hz, dtype=float)
    span = (points - points.mean()) / (points[-1] - points[0])
    at = (np.asarray(freq_hz, dtype=float) - points.mean()) / (points[-1] - points[0])
    share = np.asarray(drive.shares[order], dtype=complex)
    degree = min(2, points.size - 1)
    return (np.polyval(np.polyfit(span, share.real, degree), at)
            + 1j * np.polyval(np.polyfit(span, share.imag, degree), at))


def run_harmonics(bridge, drive, code, phi_rad, drive_ohm, run_code, carrier_hz=BLOCK_HZ):
    """Harmonic sources of the comparator run, per volt of its top source.

    Each step stands for the frequency at which the trimmed bridge gives
    that step's port phase. The phase is predicted from the run's sources
    through drive_ohm into the core, which put every step of the pure-sine
    run within 0.2 deg of its measured phase (model bench, fast, commit
    6fd7afc). At that frequency the drive's shares are set on the top's own
    fundamental and carried to res by tap B's transfer, and the sources are
    raised by the drop across drive_ohm. Steps beyond the band keep the
    edge's harmonics."""
    check_drive(drive)
    phi = finite_array(phi_rad, "step phases")
    finite_number(drive_ohm, "drive resistance", positive=True)

    # pins' fundamentals, per volt of top source, as cosine phasors of the run's sines
    sources = np.array([np.full(phi.size, -1j), -0.5j * (1 + np.exp(1j * phi))])
    top, res = np.linalg.solve(np.eye(2) + drive_ohm * core_admittance(bridge, carrier_hz, run_code), sources)
    k_a = tap_a(bridge, carrier_hz)
    delta = np.angle((res - k_a * top) / (top - k_a * top))

    # the frequency of each step's port phase at the trimmed code
    band = np.linspace(drive.freq_hz[0], drive.freq_hz[-1], 601)
    phase = np.unwrap(np.angle(port_ratio(bridge, band, code)))
    if not np.all(np.diff(phase) < 0):
        raise ModelError(f"the port phase at code {code} does not fall across the band")
    freq = np.interp(delta, phase[::-1], band[::-1])

    # each harmonic at both pins, then at the sources
    found_top, found_res = {}, {}
    for order in sorted(drive.shares):
        top_pin = share_at(drive, order, freq) * top ** order / np.abs(top) ** (order - 1)
        res_pin = tap_b(bridge, order * freq, code) * top_pin
        network = np.eye(2) + drive_ohm * core_admittance(bridge, order * carrier_hz, run_code)
        found_top[order], found_res[order] = network @ np.array([top_pin, res_pin])
    return RunHarmonics(freq_hz=freq, top=found_top, res=found_res)


# ------------------------------------------------------------------------------
# Phase comparator and buffer
# ------------------------------------------------------------------------------

class Characteristic:
    """Gilbert output against port phase difference and common port scale."""

    def __init__(self, comparator):
        self.comparator = comparator
        self.low_scale = comparator.low_scale
        self.span = (comparator.delta_rad[0], comparator.delta_rad[-1])
        self.full = CubicSpline(comparator.delta_rad, comparator.gilbert_v)
        self.low_shift = comparator.low_gilbert_v - self.full(comparator.low_delta_rad)

    def __call__(self, delta_rad, scale=1.0):
        delta = np.asarray(delta_rad, dtype=float)
        if np.min(delta) < self.span[0] or np.max(delta) > self.span[1]:
            raise ModelError(f"port phase {np.degrees(np.min(delta)):.1f} to {np.degrees(np.max(delta)):.1f} deg "
                             f"leaves the comparator run's {np.degrees(self.span[0]):.1f} to "
                             f"{np.degrees(self.span[1]):.1f} deg")
        shift = np.interp(delta, self.comparator.low_delta_rad, self.low_shift)
        return self.full(delta) + (1 - np.asarray(scale)) / (1 - self.low_scale) * shift


class AudioBuffer:
    """Static transfer of the buffer, behind its poles normalised to their DC gain."""

    def __init__(self, buffer):
        self.buffer = buffer
        self.static = PchipInterpolator(buffer.static_in_v, buffer.static_out_v)
        self.gain = buffer.response / buffer.response[0]

    def poles(self, freq_hz):
        freq = np.abs(np.asarray(freq_hz, dtype=float))
        if np.max(freq) > self.buffer.freq_hz[-1]:
            raise ModelError(f"buffer response ends at {self.buffer.freq_hz[-1]:.3g} Hz")
        freq = np.maximum(freq, self.buffer.freq_hz[0])
        magnitude = np.interp(np.log(freq), np.log(self.buffer.freq_hz), np.abs(self.gain))
        phase = np.interp(np.log(freq), np.log(self.buffer.freq_hz), np.unwrap(np.angle(self.gain)))
        return magnitude * np.exp(1j * phase * np.sign(np.asarray(freq_hz, dtype=float)))

    def __call__(self, volts):
        volts = np.asarray(volts, dtype=float)
        low, high = self.buffer.static_in_v[0], self.buffer.static_in_v[-1]
        if np.min(volts) < low or np.max(volts) > high:
            raise ModelError(f"buffer input {np.min(volts):.3g} to {np.max(volts):.3g} V leaves the "
                             f"static run's {low:.3g} to {high:.3g} V")
        return self.static(volts)


# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------

class Macro:
    def __init__(self, params):
        self.params = check(params)
        self.characteristic = Characteristic(params.comparator)
        self.buffer = AudioBuffer(params.buffer)
        limiter = params.limiter
        self.top_amplitude = PchipInterpolator(np.log(limiter.input_v), limiter.top_v)
        self.top_phase = PchipInterpolator(np.log(limiter.input_v), np.unwrap(limiter.top_rad))

    # limiter and follower: compression and AM-to-PM
    def top(self, input_v):
        # The run's levels are read back from the source, a few parts in 1e4 off.
        level = np.log(np.asarray(input_v, dtype=float))
        span = np.log(self.params.limiter.input_v[[0, -1]])
        if np.min(level) < span[0] - 1e-3 or np.max(level) > span[1] + 1e-3:
            raise ModelError("input level leaves the limiter run's range")
        level = np.clip(level, *span)
        return self.top_amplitude(level), self.top_phase(level)

    # bridge, port amplifiers, Gilbert cell and buffer, static
    def static_output(self, freq_hz, code=NOMINAL_CODE, input_v=NOMINAL_INPUT):
        freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
        amplitude, _ = self.top(input_v)
        ratio = port_ratio(self.params.bridge, freq, code)
        delta = self.port_phase(ratio)
        scale = amplitude / self.params.comparator.drive_v
        return self.buffer(self.characteristic(delta, scale))

    def port_phase(self, ratio):
        """Phase difference at the Gilbert gates, with the RF port's AM-to-PM."""
        comparator = self.params.comparator
        unequal = np.log(np.abs(ratio) / comparator.port_ratio)
        return np.angle(ratio) + comparator.rf_delay_per_neper * unequal

    def trim_code(self, input_v=NOMINAL_INPUT):
        """The code whose output at the centre is nearest zero, the model's ideal trim."""
        outputs = [abs(self.static_output(CENTRE_HZ, code, input_v)[0]) for code in range(CODES)]
        return int(np.argmin(outputs))

    def slope_v_per_khz(self, freq_hz, code=NOMINAL_CODE, input_v=NOMINAL_INPUT):
        return measure.slope_v_per_khz(freq_hz, self.static_output(freq_hz, code, input_v))

    def centre_hz(self, code, input_v=NOMINAL_INPUT, span_hz=100e3, step_hz=5e3):
        """Frequency at which the static output crosses zero at this code.

        The search walks out from the centre in steps and stops where the port
        phase leaves the comparator run's range."""
        def output(freq):
            return self.static_output(freq, code, input_v)[0]

        for sign in (1, -1):
            near, near_value = CENTRE_HZ, output(CENTRE_HZ)
            for count in range(1, int(span_hz / step_hz) + 1):
                far = CENTRE_HZ + sign * count * step_hz
                try:
                    far_value = output(far)
                except ModelError:
                    break
                if near_value == 0:
                    return near
                if near_value * far_value < 0:
                    return brentq(output, min(near, far), max(near, far), xtol=1.0)
                near, near_value = far, far_value
        raise ModelError(f"code {code} has no zero within the comparator run's range")

    def reach_from_balance_khz(self, code, balance_log, input_v=NOMINAL_INPUT):
        """Trim reach of a die trimmed elsewhere: the centre shift from its balance to each end code.

        balance_log is ln(R3 / R3n) where that die's own trim found zero
        output, on the trim law, and code the code that it chose. The shift
        per neper of R3 is the model's, between the chosen code and each end;
        a die pinned at an end takes the other end's."""
        if not (isinstance(balance_log, float) and math.isfinite(balance_log)):
            raise ModelError(f"balance {balance_log!r} is not a finite number")
        chosen = self.centre_hz(code, input_v)
        ends = (0, CODES - 1)
        per_neper = {end: (self.centre_hz(end, input_v) - chosen)
                     / (math.log(trim.r3_ratio(end)) - math.log(trim.r3_ratio(code)))
                     for end in ends if end != code}
        reach = []
        for end in ends:
            slope = per_neper[end] if end in per_neper else next(iter(per_neper.values()))
            reach.append(slope * (math.log(trim.r3_ratio(end)) - balance_log) / 1e3)
        return min(reach), max(reach)

    def group_delay(self, code):
        """d(port phase)/d(omega) at the centre, the bridge's discriminator constant."""
        step = 1e3
        ratio = port_ratio(self.params.bridge, np.array([CENTRE_HZ - step, CENTRE_HZ + step]), code)
        phase = np.unwrap(self.port_phase(ratio))
        return (phase[1] - phase[0]) / (2 * np.pi * 2 * step)

    # recovered audio over one period of the tone
    def audio(self, code, input_v, am_depth=0.0, deviation_hz=0.0, carrier_hz=CENTRE_HZ):
        count = ENVELOPE_POINTS
        rate = count * TONE_HZ
        time = np.arange(count) / rate
        offset = np.fft.fftfreq(count, 1 / rate)
        tone = 2 * np.pi * TONE_HZ * time

        # input envelope
        level = input_v * (1 + am_depth * np.cos(tone))
        angle = deviation_hz / TONE_HZ * np.sin(tone)

        # limiter and follower
        amplitude, shift = self.top(level)
        top = amplitude * np.exp(1j * (angle + shift))

        # bridge taps, by their transfer at each line of the envelope
        spectrum = np.fft.fft(top)
        bridge = self.params.bridge
        tap_a_env = np.fft.ifft(spectrum * tap_a(bridge, carrier_hz + offset))
        tap_b_env = np.fft.ifft(spectrum * tap_b(bridge, carrier_hz + offset, code))
        lo = top - tap_a_env
        rf = tap_b_env - tap_a_env

        # port amplifiers and Gilbert cell
        delta = self.port_phase(rf / lo)
        scale = np.abs(top) / self.params.comparator.drive_v
        gilbert = self.characteristic(delta, scale)

        # buffer poles, then its static transfer
        smoothed = np.real(np.fft.ifft(np.fft.fft(gilbert) * self.buffer.poles(offset)))
        return self.buffer(smoothed)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def tone_lines(wave, count=10):
    """Peak amplitude of the tone and its harmonics in one period of a record."""
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 1 or wave.size < 4 * count or not np.all(np.isfinite(wave)):
        raise ModelError("audio record must be one period of finite samples, long enough for its harmonics")
    spectrum = np.fft.rfft(wave) / wave.size
    return 2 * np.abs(spectrum[1:count + 1])


def thd_pct(wave, count=10):
    lines = tone_lines(wave, count)
    if lines[0] == 0:
        raise ModelError("audio record holds no tone")
    return float(100 * np.sqrt(np.sum(lines[1:] ** 2)) / lines[0])


def am_rejection_db(fm_wave, am_wave):
    """Tone from the FM reference over the tone from the AM input."""
    fm_tone, am_tone = tone_lines(fm_wave)[0], tone_lines(am_wave)[0]
    if fm_tone == 0:
        raise ModelError("FM reference holds no tone")
    if am_tone == 0:
        raise ModelError("AM record holds no tone, the rejection is unbounded")
    return float(20 * math.log10(fm_tone / am_tone))


def slope_error_pct(model_slope, transistor_slope):
    model = finite_number(model_slope, "model slope")
    transistor = finite_number(transistor_slope, "transistor slope")
    if transistor == 0:
        raise ModelError("transistor slope is zero")
    return float(100 * abs(model - transistor) / abs(transistor))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

# A zero-crossing stage turns the voltage noise at its output into timing
# jitter, n / slew, at every crossing. Two crossings a period sample that
# noise at 2 fc, and because a falling crossing moves the opposite way to a
# rising one for the same noise, the phase samples alternate in sign. The
# baseband density of the phase is then the output density folded from the
# odd harmonics of the carrier, from both sides of each:
#     S_phase(fa) = (w_c / slew)^2 * sum over odd k of [S(k fc - fa) + S(k fc + fa)]
# Noise near DC moves both crossings apart and changes the duty cycle, which
# the Gilbert cell does not see at quadrature.
def folded_phase_density(freq_hz, v2_per_hz, slew, carrier_hz=BLOCK_HZ):
    freq = finite_array(freq_hz, "noise frequencies", rising=True)
    density = finite_array(v2_per_hz, "noise density", size=freq.size)
    slew = finite_number(slew, "slew at the crossing", positive=True)
    if np.any(density < 0) or not np.any(density > 0):
        raise ModelError("noise density must be non-negative and not all zero")
    if freq[0] > carrier_hz:
        raise ModelError("noise record starts above the carrier")

    # The record must reach past the stage's bandwidth, so the sum is complete.
    orders = np.arange(1, int(freq[-1] / carrier_hz) + 1, 2)
    if orders.size < 3:
        raise ModelError(f"noise record ends at {freq[-1]:.3g} Hz, below the fifth harmonic")
    at_orders = np.exp(np.interp(np.log(orders * carrier_hz), np.log(freq), np.log(np.maximum(density, 1e-300))))
    if at_orders[-1] > 0.01 * density.max():
        raise ModelError(f"noise density at {orders[-1] * carrier_hz:.3g} Hz is still within 20 dB of its "
                         f"peak, so the record ends before the stage's bandwidth")
    omega = 2 * np.pi * carrier_hz
    return float(2 * (omega / slew) ** 2 * np.sum(at_orders))


def band_power(freq_hz, v2_per_hz, band=AUDIO_BAND_HZ):
    """Integral of a density over the audio band, log-interpolated between points."""
    freq = finite_array(freq_hz, "noise frequencies", rising=True)
    density = finite_array(v2_per_hz, "noise density", size=freq.size)
    if freq[0] > band[0] or freq[-1] < band[1]:
        raise ModelError(f"noise record {freq[0]:.3g} to {freq[-1]:.3g} Hz does not cover the audio band")
    grid = np.geomspace(band[0], band[1], 400)
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300))))
    return float(np.trapezoid(values, grid))


def linear_slew(freq_hz, out_v2_per_hz, in_v2_per_hz, amplitude, carrier_hz=BLOCK_HZ):
    """Slope at the output's crossings for a sine of this amplitude at the
    input that .noise refers to, through the small-signal gain there."""
    freq = np.log(finite_array(freq_hz, "noise frequencies", rising=True))
    out = np.interp(math.log(carrier_hz), freq, finite_array(out_v2_per_hz, "output noise", size=freq.size))
    referred = np.interp(math.log(carrier_hz), freq, finite_array(in_v2_per_hz, "input noise", size=freq.size))
    if not (out > 0 and referred > 0):
        raise ModelError("noise densities at the carrier must be positive")
    amplitude = finite_number(amplitude, "signal amplitude", positive=True)
    return 2 * np.pi * carrier_hz * amplitude * math.sqrt(out / referred)


def snr_db(signal_rms, noise_power):
    signal = finite_number(signal_rms, "signal", positive=True)
    noise = finite_number(noise_power, "noise power", positive=True)
    return float(10 * math.log10(signal ** 2 / noise))


@dataclass
class NoiseBudget:
    lo_port: float             # audio-band power at the output, V^2
    rf_port: float
    limiter: float
    direct: float

    @property
    def total(self):
        return self.lo_port + self.rf_port + self.limiter + self.direct


def noise_budget(macro, code, input_v=NOMINAL_INPUT):
    """Audio-band output noise from the quiescent .noise densities.

    The port amplifiers' first stages and the limiter's first stage are still
    linear where the signal crosses zero, and most of the noise is theirs, so
    each crossing's slope is the signal's own through the small-signal gain
    that .noise reports. The compressed edges further on would count the
    first stage's noise against a slope that it never sees. Each port's
    folded phase noise reaches the output through the slope of the
    comparator and buffer. The limiter's sits on the top node, common to both
    ports, and reaches the output only through the bridge's delay
    difference, as a phase change at fa of 2 pi fa tau. The direct term is
    the buffer's own output noise behind the Gilbert loads."""
    noise = macro.params.noise
    amplitude, _ = macro.top(input_v)
    scale = amplitude / macro.params.comparator.drive_v

    # discriminator gain at the centre, V/rad at the audio output
    step = 0.01
    delta = macro.port_phase(port_ratio(macro.params.bridge, np.array([CENTRE_HZ]), code))[0]
    outputs = macro.buffer(macro.characteristic(np.array([delta - step, delta + step]), scale))
    gain = (outputs[1] - outputs[0]) / (2 * step)

    ports = noise.port_freq_hz
    lo = folded_phase_density(ports, noise.lo_v2_per_hz,
                              linear_slew(ports, noise.lo_v2_per_hz, noise.lo_in_v2_per_hz, amplitude))
    rf = folded_phase_density(ports, noise.rf_v2_per_hz,
                              linear_slew(ports, noise.rf_v2_per_hz, noise.rf_in_v2_per_hz, amplitude))
    stage = noise.limiter_freq_hz
    limiter = folded_phase_density(stage, noise.limiter_v2_per_hz,
                                   linear_slew(stage, noise.limiter_v2_per_hz, noise.limiter_in_v2_per_hz, input_v))

    grid = np.geomspace(*AUDIO_BAND_HZ, 400)
    poles = np.abs(macro.buffer.poles(grid)) ** 2
    tau = macro.group_delay(code)
    conversion = (2 * np.pi * grid * tau) ** 2
    return NoiseBudget(lo_port=float(gain ** 2 * lo * np.trapezoid(poles, grid)),
                       rf_port=float(gain ** 2 * rf * np.trapezoid(poles, grid)),
                       limiter=float(gain ** 2 * limiter * np.trapezoid(poles * conversion, grid)),
                       direct=band_power(noise.audio_freq_hz, noise.audio_v2_per_hz))


# ------------------------------------------------------------------------------
# Specification figures
# ------------------------------------------------------------------------------

@dataclass
class Figures:
    code: int
    thd_pct: float
    am_rejection_db: float
    am_rejection_offset_db: float
    snr_db: float
    noise: NoiseBudget
    slope_v_per_khz: float


def figures(macro, code=None):
    """THD at 31 mV, 75 kHz and 1 kHz; AM rejection at 10 mV, 30% AM, against
    the tone of 75 kHz deviation at 10 mV, at the centre and 15 kHz off it; S/N
    at 10 mV and 22.5 kHz deviation over 20 Hz to 15 kHz, unweighted."""
    code = macro.trim_code() if code is None else code
    thd = thd_pct(macro.audio(code, 0.031, deviation_hz=75e3))
    reference = macro.audio(code, NOMINAL_INPUT, deviation_hz=75e3)
    rejection = am_rejection_db(reference, macro.audio(code, NOMINAL_INPUT, am_depth=0.3))
    offset = CENTRE_HZ + 15e3
    rejection_offset = am_rejection_db(macro.audio(code, NOMINAL_INPUT, deviation_hz=75e3, carrier_hz=offset),
                                       macro.audio(code, NOMINAL_INPUT, am_depth=0.3, carrier_hz=offset))
    signal = tone_lines(macro.audio(code, NOMINAL_INPUT, deviation_hz=22.5e3))[0] / math.sqrt(2)
    budget = noise_budget(macro, code)
    slope = macro.slope_v_per_khz(CENTRE_HZ + np.array([-25e3, 0, 25e3]), code)
    return Figures(code, thd, rejection, rejection_offset, snr_db(signal, budget.total), budget, slope)


def off_centre_thd(macro, code, offset_hz):
    """THD at 31 mV, 75 kHz and 1 kHz with the carrier offset_hz either side of the trimmed centre."""
    centre = macro.centre_hz(code)
    found = {}
    for name, carrier in (("above", centre + offset_hz), ("below", centre - offset_hz)):
        found[f"thd_{name}_pct"] = thd_pct(macro.audio(code, 0.031, deviation_hz=75e3, carrier_hz=carrier))
    found["thd_off_centre_pct"] = max(found.values())
    found["trimmed_centre_khz"] = (centre - CENTRE_HZ) / 1e3
    return found


def curves(macro, code, levels_v):
    """THD and S/N against input level, for the datasheet."""
    thd, snr = [], []
    for level in levels_v:
        thd.append(thd_pct(macro.audio(code, level, deviation_hz=75e3)))
        signal = tone_lines(macro.audio(code, level, deviation_hz=22.5e3))[0] / math.sqrt(2)
        snr.append(snr_db(signal, noise_budget(macro, code, level).total))
    return thd, snr


# ------------------------------------------------------------------------------
# Parameters from the block simulations
# ------------------------------------------------------------------------------

def from_blocks(found, resonator=None):
    """The model's parameters from one corner's block runs (nq.blocks.Blocks)."""
    try:
        return _from_blocks(found, resonator or read_resonator())
    except (AttributeError, TypeError, IndexError) as error:
        raise ModelError(f"block results are incomplete or garbled: {error}") from None


def _from_blocks(found, resonator):
    # limiter and follower
    levels = finite_array(found.input_v, "limiter input levels", rising=True)
    limiter = Limiter(input_v=levels, top_v=finite_array(found.top_v, "top amplitudes", size=levels.size),
                      top_rad=finite_array(found.top_rad, "top phases", size=levels.size))
    nominal = np.flatnonzero(np.isclose(levels, NOMINAL_INPUT, rtol=1e-3))
    if nominal.size != 1:
        raise ModelError(f"the limiter run has no step at {NOMINAL_INPUT * 1e3:g} mV")

    bridge = bridge_from_blocks(found, resonator)

    # comparator, split by scale
    scale = finite_array(found.scale, "comparator scales")
    delta = finite_array(found.delta_rad, "comparator phases", size=scale.size)
    gilbert = finite_array(found.gilbert_v, "comparator outputs", size=scale.size)
    lo_in = finite_array(found.lo_in_v, "LO port inputs", size=scale.size)
    rf_in = finite_array(found.rf_in_v, "RF port inputs", size=scale.size)
    rf_delay = np.unwrap(finite_array(found.rf_delay_rad, "RF port delays", size=scale.size))
    full = np.flatnonzero(scale == 1.0)
    low = np.flatnonzero(scale < 1.0)
    if full.size < 5 or low.size < 2 or np.unique(scale[low]).size != 1:
        raise ModelError("the comparator run needs five steps at full scale and two or more at one lower scale")
    full = full[np.argsort(delta[full])]
    low = low[np.argsort(delta[low])]
    centre = full[np.argmin(np.abs(delta[full] - np.pi / 2))]
    centre_low = low[np.argmin(np.abs(delta[low] - np.pi / 2))]
    comparator = Comparator(
        drive_v=float(limiter.top_v[nominal[0]]), delta_rad=delta[full], gilbert_v=gilbert[full],
        low_scale=float(scale[low[0]]), low_delta_rad=delta[low], low_gilbert_v=gilbert[low],
        port_ratio=float(rf_in[centre] / lo_in[centre]),
        rf_delay_per_neper=float((rf_delay[centre_low] - rf_delay[centre]) / math.log(rf_in[centre_low] / rf_in[centre])))

    # buffer: static transfer and poles against the voltage at its input pins
    buffer = Buffer(freq_hz=finite_array(found.buffer_freq_hz, "buffer frequencies", rising=True),
                    response=finite_array(found.buffer_response, "buffer response", size=len(found.buffer_freq_hz)),
                    static_in_v=finite_array(found.dc_in_v, "buffer static input", rising=True),
                    static_out_v=finite_array(found.dc_out_v, "buffer static output", size=len(found.dc_in_v)))

    noise = Noise(port_freq_hz=found.freq_hz, lo_v2_per_hz=found.lo_v2_per_hz, rf_v2_per_hz=found.rf_v2_per_hz,
                  lo_in_v2_per_hz=found.lo_in_v2_per_hz, rf_in_v2_per_hz=found.rf_in_v2_per_hz,
                  limiter_freq_hz=found.limiter_freq_hz, limiter_v2_per_hz=found.limiter_v2_per_hz,
                  limiter_in_v2_per_hz=found.limiter_in_v2_per_hz, audio_freq_hz=found.audio_freq_hz,
                  audio_v2_per_hz=found.audio_v2_per_hz)
    return check(Params(limiter, bridge, comparator, buffer, noise))
