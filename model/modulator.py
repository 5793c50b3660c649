"""Behavioural model of the second-order loop with parameters fitted from block runs."""
import json
from pathlib import Path

import numpy as np

FS = 200e6
BAND = 1e6
SIGNAL_BINS = 3      # each side of the tone, covers the Hann main lobe
SEED = 20261224


class ParameterError(Exception):
    pass


# PARAMETERS

INTEGRATOR_KEYS = ("gain_input", "gain_reference", "pole", "offset", "transfer", "dynamic",
                   "ktc_input_v", "follower_noise_v")
SCHEMA = {
    "loop": ("vref", "fs"),
    "first": INTEGRATOR_KEYS,
    "second": INTEGRATOR_KEYS + ("gain_tap",),
    "comparator": ("threshold", "offset", "noise_v"),
}


def check(parameters, where="parameters"):
    if not isinstance(parameters, dict):
        raise ParameterError(f"{where}: expected a table of sections")
    for section, keys in SCHEMA.items():
        if not isinstance(parameters.get(section), dict):
            raise ParameterError(f"{where}: section {section!r} missing")
        for key in keys:
            value = parameters[section].get(key)
            if value is None:
                raise ParameterError(f"{where}: {section}.{key} missing")
            values = value if isinstance(value, list) else [value]
            if not values or not all(isinstance(item, (int, float)) and not isinstance(item, bool)
                                     and np.isfinite(item) for item in values):
                raise ParameterError(f"{where}: {section}.{key} is not a finite number or list of numbers")
    for section in ("first", "second"):
        for key in ("transfer", "dynamic"):
            if not isinstance(parameters[section][key], list):
                raise ParameterError(f"{where}: {section}.{key} must list the coefficients of y^2 and up")
    return parameters


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read ({error.strerror})")
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})")
    return check(parameters, str(path))


def ideal(vref=0.3, first_pole=1.0, second_pole=1.0):
    """Parameters of the plan's loop with the given poles and no error or noise."""
    def integrator(gain):
        return {"gain_input": gain, "gain_reference": gain, "pole": 1.0, "offset": 0.0, "transfer": [0.0],
                "dynamic": [0.0], "ktc_input_v": 0.0, "follower_noise_v": 0.0}
    first, second = integrator(0.5), integrator(0.125)
    first["pole"], second["pole"] = first_pole, second_pole
    second["gain_tap"] = 0.125
    return {"loop": {"vref": vref, "fs": FS}, "first": first, "second": second,
            "comparator": {"threshold": 0.0, "offset": 0.0, "noise_v": 0.0}}


# LOOP

def bend(state, coefficients):
    """Sum of c[i] state^(i+2), the transfer's departure from a straight line."""
    return sum(c * state ** (i + 2) for i, c in enumerate(coefficients))


def run(parameters, u, noise=True, seed=SEED, states=False):
    """Bits b[1..N] for the input samples u[0..N-1] in volts, from zero states.

    y1[n+1] = p1 y1[n] + bend1(y1[n]) + g1u (u[n] + e1) - g1r vref b[n] + o1
    y2[n+1] = p2 y2[n] + bend2(y2[n]) + g2t y1[n+1] + g2u (u[n] + e2) - g2r vref b[n] + o2
    b[n+1]  = y2[n+1] + e3 > threshold + comparator offset
    e1 holds the first integrator's kT/C and follower noise referred to the input, e2 the second
    one's referred to its own input branch, e3 the comparator's noise.
    """
    check(parameters)
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0 or not np.all(np.isfinite(u)):
        raise ValueError("u must be a non-empty array of finite volts")
    vref = parameters["loop"]["vref"]
    first, second, comparator = parameters["first"], parameters["second"], parameters["comparator"]
    rng = np.random.default_rng(seed)
    count = u.size
    if noise:
        e1 = rng.standard_normal(count) * np.hypot(first["ktc_input_v"], first["follower_noise_v"])
        e2 = rng.standard_normal(count) * np.hypot(second["ktc_input_v"], second["follower_noise_v"])
        e3 = rng.standard_normal(count) * comparator["noise_v"]
    else:
        e1 = e2 = e3 = np.zeros(count)
    p1, p2 = first["pole"], second["pole"]
    bend1 = [a + b for a, b in zip(first["transfer"] + [0.0] * 4, first["dynamic"] + [0.0] * 4)]
    bend2 = [a + b for a, b in zip(second["transfer"] + [0.0] * 4, second["dynamic"] + [0.0] * 4)]
    trip = comparator["threshold"] + comparator["offset"]

    y1 = y2 = 0.0
    b = 0
    bits = np.empty(count, dtype=np.int8)
    history = np.empty((count, 2)) if states else None
    for n in range(count):
        feedback = vref * b
        y1 = p1 * y1 + bend(y1, bend1) + first["gain_input"] * (u[n] + e1[n]) \
            - first["gain_reference"] * feedback + first["offset"]
        y2 = p2 * y2 + bend(y2, bend2) + second["gain_tap"] * y1 + second["gain_input"] * (u[n] + e2[n]) \
            - second["gain_reference"] * feedback + second["offset"]
        b = 1 if y2 + e3[n] > trip else 0
        bits[n] = b
        if states:
            history[n] = (y1, y2)
    return (bits, history) if states else bits


# MEASURES

def tone(cycles, dbfs=-6.0, vref=0.3, band=BAND, fs=FS, fraction=0.25):
    """Coherent tone about vref / 2: an odd bin near fraction of the band, amplitude dbfs of vref / 2."""
    target = int(round(fraction * band / fs * cycles))
    cycle_count = target + 1 - target % 2 if target > 2 else 3
    amplitude = vref / 2 * 10 ** (dbfs / 20)
    n = np.arange(cycles)
    return vref / 2 + amplitude * np.sin(2 * np.pi * cycle_count * n / cycles), cycle_count


def spectrum(bits, vref=0.3):
    """Hann-windowed power spectrum of the output in volts (vref b), one-sided, in V^2 per bin,
    scaled so that a sine of amplitude A sums to A^2 / 2 over its bins."""
    x = np.asarray(bits, dtype=float) * vref
    if x.ndim != 1 or x.size < 64:
        raise ValueError("need at least 64 output samples")
    window = np.hanning(x.size)
    power = np.abs(np.fft.rfft((x - x.mean()) * window)) ** 2
    power *= 2 / (np.sum(window) ** 2) / 1.5   # Hann noise bandwidth of 1.5 bins
    return power


def band_bins(count, band=BAND, fs=FS):
    last = int(np.floor(band / fs * count))
    return np.arange(2, last + 1)   # DC and its Hann neighbour left out


def sndr(bits, signal_bin, vref=0.3, band=BAND, fs=FS):
    """SNDR in dB over the band: signal bins around the tone against every other in-band bin."""
    power = spectrum(bits, vref)
    bins = band_bins(len(bits), band, fs)
    signal = np.abs(bins - signal_bin) <= SIGNAL_BINS
    if not signal.any() or signal.all():
        raise ValueError(f"tone bin {signal_bin} is not inside the band's bins {bins[0]} to {bins[-1]}")
    return 10 * np.log10(power[bins[signal]].sum() / power[bins[~signal]].sum())


def in_band_rms(bits, signal_bin=None, vref=0.3, band=BAND, fs=FS):
    """In-band rms of the output in volts, the tone's bins left out and their share made up by the
    mean of the other bins."""
    power = spectrum(bits, vref)
    bins = band_bins(len(bits), band, fs)
    keep = np.ones(bins.size, dtype=bool) if signal_bin is None else np.abs(bins - signal_bin) > SIGNAL_BINS
    return float(np.sqrt(power[bins[keep]].mean() * bins.size))


def density(parameters, u, cycles=200, noise=True, seed=SEED):
    """Ones-density over cycles at a DC input u, from zero states."""
    bits = run(parameters, np.full(cycles, float(u)), noise=noise, seed=seed)
    return float(bits.mean())


def ntf_in_band_gain(first_pole, second_pole, band=BAND, fs=FS, gains=(0.5, 0.125, 0.125), points=4096):
    """Rms over the band of the linearised noise transfer of the leaky loop.

    With the comparator taken as a unit gain plus its error e (vref b = y2 + e), the loop above gives
    NTF(z) = N(z) / (N(z) + z^-1 (g2t g1 + g2r (1 - p1 z^-1))), N(z) = (1 - p1 z^-1)(1 - p2 z^-1).
    The integrators' poles become the zeros of the NTF, which sets its in-band gain.
    """
    g1, g2t, g2r = gains
    f = (np.arange(points) + 0.5) / points * band
    delay = np.exp(-2j * np.pi * f / fs)
    numerator = (1 - first_pole * delay) * (1 - second_pole * delay)
    ntf = numerator / (numerator + delay * (g2t * g1 + g2r * (1 - first_pole * delay)))
    return float(np.sqrt(np.mean(np.abs(ntf) ** 2)))


def noise_estimate(parameters, band=BAND, fs=FS):
    """In-band input-referred rms of the integrators' white per-cycle noise, an estimate from
    .noise and kT/C: the first integrator's directly, the second one's through the first
    integrator's shaping (1 - p1 z^-1) over the band. The comparator's noise is left to the loop
    runs, because the loop shapes it with the quantisation error."""
    fraction = 2 * band / fs
    first, second = parameters["first"], parameters["second"]
    first_sigma = np.hypot(first["ktc_input_v"], first["follower_noise_v"])
    second_sigma = np.hypot(second["ktc_input_v"], second["follower_noise_v"])
    f = (np.arange(1024) + 0.5) / 1024 * band
    delay = np.exp(-2j * np.pi * f / fs)
    second_shaping = np.sqrt(np.mean(np.abs(1 - first["pole"] * delay) ** 2))
    return float(np.sqrt((first_sigma ** 2 + (second_sigma * second_shaping) ** 2) * fraction))
