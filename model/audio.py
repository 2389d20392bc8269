#!/usr/bin/env python3
import argparse
import math
import sys
import warnings

import numpy as np

# AUDIO BAND
AUDIO_LOW_HZ = 20.0
AUDIO_HIGH_HZ = 20e3

# A-WEIGHTING POLES (IEC 61672-1, Annex E)
A_POLES_HZ = (20.598997, 107.65265, 737.86223, 12194.217)

# SPECTRUM
WINDOW_COEFFICIENTS = (0.35875, 0.48829, 0.14128, 0.01168)  # 4-term Blackman-Harris, sidelobes below -92 dB
WINDOW_NOISE_BANDWIDTH_BINS = 2.0044
FUNDAMENTAL_BINS = 4  # bins either side of the tone's bin, the whole main lobe
MAX_BIN_OFFSET = 0.25  # largest distance of the tone from its bin, in bins
MIN_SAMPLES = 1024
MIN_FIT_PERIODS = 2  # over fewer the sine, cosine and constant of a fit are nearly collinear

# NOISE TABLE
NOISE_GRID_POINTS = 3001  # log-spaced integration points over the audio band


def a_weighting_db(frequency):
    """IEC 61672-1 A-weighting in dB at `frequency` (Hz), 0.00 dB at 1 kHz."""
    frequency = np.asarray(frequency, dtype=float)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(_a_response(frequency) / _a_response(1000.0))


def _a_response(frequency):
    square = np.square(frequency)
    low, second, third, high = (pole ** 2 for pole in A_POLES_HZ)
    return (high * square ** 2
            / ((square + low) * np.sqrt((square + second) * (square + third)) * (square + high)))


def _a_power(frequency):
    return np.square(_a_response(frequency) / _a_response(1000.0))


# SERIES FILE

def read_series(path):
    """Sample rate and samples of a series file, one column a channel.

    The first line is "# sample_rate_hz RATE", then one line a sample with one
    number a channel. Blank lines and further lines starting with # are skipped.
    """
    path = str(path)
    try:
        with open(path, errors="replace") as handle:
            header = handle.readline()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such series file") from None
    except OSError as error:
        raise ValueError(f"{path}: cannot read the series file ({error})") from None
    sample_rate_hz = _series_rate(path, header)

    # Fast path first, then a line-by-line pass only to name a bad line.
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            values = np.loadtxt(path, dtype=float, comments="#", ndmin=2)
    except ValueError as error:
        raise ValueError(_series_fault(path) or f"{path}: {error}") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(_series_fault(path) or f"{path}: a sample is not finite")
    if len(values) < MIN_SAMPLES:
        raise ValueError(f"{path}: only {len(values)} samples, at least {MIN_SAMPLES} are needed")
    return sample_rate_hz, values


def _series_rate(path, header):
    if not header.startswith("#"):
        raise ValueError(f"{path}:1: missing the header '# sample_rate_hz RATE'")
    words = header[1:].split()
    if len(words) != 2 or words[0] != "sample_rate_hz":
        raise ValueError(f"{path}:1: bad header {header.strip()!r}, expected '# sample_rate_hz RATE'")
    try:
        rate = float(words[1])
    except ValueError:
        rate = math.nan
    if not math.isfinite(rate) or rate <= 0:
        raise ValueError(f"{path}:1: the sample rate must be a positive number of Hz, got {words[1]!r}")
    return rate


def _series_fault(path):
    """Message naming the first bad line of a series file, or None."""
    columns = None
    with open(path, errors="replace") as handle:
        handle.readline()
        for number, line in enumerate(handle, 2):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if columns is None:
                columns = len(fields)
            if len(fields) != columns:
                return f"{path}:{number}: {len(fields)} values where earlier lines have {columns}"
            for field in fields:
                try:
                    value = float(field)
                except ValueError:
                    return f"{path}:{number}: not a number: {field!r}"
                if not math.isfinite(value):
                    return f"{path}:{number}: sample is not finite: {field!r}"
    return None


# SPECTRUM

def _window(points):
    phase = 2 * math.pi * np.arange(points) / points
    a0, a1, a2, a3 = WINDOW_COEFFICIENTS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def _record(values, sample_rate_hz, use):
    """One channel of finite samples as an array, long enough, at a real sample rate."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"the {use} takes one channel, got an array of shape {values.shape}")
    if len(values) < MIN_SAMPLES:
        raise ValueError(f"the {use} needs at least {MIN_SAMPLES} samples, got {len(values)}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"the {use} needs finite samples")
    if not (math.isfinite(sample_rate_hz) and sample_rate_hz > 0):
        raise ValueError(f"the sample rate must be a positive number of Hz, got {sample_rate_hz}")
    return values


def spectrum(values, sample_rate_hz):
    """One-sided power spectrum of a record, in V^2 a bin.

    The whole record is taken with a periodic 4-term Blackman-Harris window
    (WINDOW_COEFFICIENTS, sidelobes below -92 dB). The power is scaled for the
    window's noise bandwidth (WINDOW_NOISE_BANDWIDTH_BINS), so white noise of rms
    s sums to s^2 over all bins and a sine of amplitude A sums to A^2/2 over
    its main lobe. The bins are sample_rate_hz / len(values) apart, and the
    main lobe of a tone spans FUNDAMENTAL_BINS bins either side of its own.
    """
    values = _record(values, sample_rate_hz, "spectrum")

    points = len(values)
    window = _window(points)
    power = np.square(np.abs(np.fft.rfft(values * window))) / (points * np.sum(np.square(window)))
    power[1:] *= 2
    if points % 2 == 0:
        power[-1] /= 2
    frequency = np.arange(len(power)) * (sample_rate_hz / points)
    return frequency, power


# TONE FIGURES

def tone_figures(values, sample_rate_hz, frequency_hz, level_dbfs, extra_noise_v=0.0):
    """Fundamental, noise, THD+N and dynamic range of a tone at `level_dbfs`.

    The noise is everything from 20 Hz to 20 kHz but the tone's main lobe and
    DC's, A-weighted, with `extra_noise_v` (an A-weighted rms) added in power.
    A tone off its bin by a quarter bin leaks -89.7 dBc into the noise bins
    (-97 dBc at a tenth), so a record of whole periods is best for THD+N near
    full scale.
    """
    if not (math.isfinite(frequency_hz) and AUDIO_LOW_HZ <= frequency_hz <= AUDIO_HIGH_HZ):
        raise ValueError(f"the tone must lie in {AUDIO_LOW_HZ:g} Hz to {AUDIO_HIGH_HZ:g} Hz, got {frequency_hz}")
    if not (math.isfinite(level_dbfs) and level_dbfs <= 0):
        raise ValueError(f"the level must be a finite number of dBFS at most 0, got {level_dbfs}")
    if not (math.isfinite(extra_noise_v) and extra_noise_v >= 0):
        raise ValueError(f"the extra noise must be a finite rms of at least 0 V, got {extra_noise_v}")
    frequency, power = spectrum(values, sample_rate_hz)

    # Tone bins
    resolution = sample_rate_hz / len(values)
    position = frequency_hz / resolution
    centre = round(position)
    if abs(position - centre) > MAX_BIN_OFFSET:
        raise ValueError(f"the tone at {frequency_hz:g} Hz lies {abs(position - centre):.2f} bins off the nearest "
                         f"bin ({resolution:.4g} Hz wide), more than {MAX_BIN_OFFSET} (a record of whole "
                         f"periods puts it on a bin)")
    if centre - FUNDAMENTAL_BINS <= FUNDAMENTAL_BINS:
        raise ValueError(f"the tone at {frequency_hz:g} Hz is within the main lobe of DC at {resolution:.4g} Hz a bin")
    if centre + FUNDAMENTAL_BINS >= len(power):
        raise ValueError(f"the tone at {frequency_hz:g} Hz is too close to half the sample rate")
    lobe = slice(centre - FUNDAMENTAL_BINS, centre + FUNDAMENTAL_BINS + 1)

    # Noise bins
    band = (frequency >= AUDIO_LOW_HZ) & (frequency <= AUDIO_HIGH_HZ)
    band[:FUNDAMENTAL_BINS + 1] = False
    band[lobe] = False

    peak = centre - FUNDAMENTAL_BINS + int(np.argmax(power[lobe]))
    if np.any(band) and power[band].max() >= power[peak]:
        louder = frequency[band][np.argmax(power[band])]
        raise ValueError(f"the tone at {frequency_hz:g} Hz is not the largest component in the audio band "
                         f"({louder:g} Hz is larger)")
    if abs(peak - position) > 1:
        raise ValueError(f"no tone at {frequency_hz:g} Hz: the largest bin near it is at {frequency[peak]:g} Hz")

    fundamental_v = math.sqrt(2 * power[lobe].sum())
    noise_v = math.sqrt(np.sum(power[band] * _a_power(frequency[band])) + extra_noise_v ** 2)
    full_scale_v = fundamental_v / 10 ** (level_dbfs / 20)
    with np.errstate(divide="ignore"):
        thdn_db = float(20 * np.log10(noise_v / (fundamental_v / math.sqrt(2))))
        dr_db = float(20 * np.log10(full_scale_v / math.sqrt(2) / noise_v))
    return {"fundamental_v": fundamental_v, "full_scale_v": full_scale_v, "noise_v": noise_v,
            "thdn_db": thdn_db, "dr_db": dr_db}


# COMPONENT AT A KNOWN FREQUENCY

def sine_amplitude(values, sample_rate_hz, frequency_hz):
    """Peak amplitude of the component at `frequency_hz`, by a least-squares fit.

    A cosine, a sine and a constant at that frequency are fitted to the whole
    record, so the record need not hold whole periods. Another tone at f2
    leaks into the fit by at most about 1/(pi |f2 - f| T) of its amplitude
    for a record of T seconds, and not at all over whole periods of both.
    """
    values = _record(values, sample_rate_hz, "fit")
    if not (math.isfinite(frequency_hz) and 0 < frequency_hz < sample_rate_hz / 2):
        raise ValueError(f"the frequency must lie between 0 and half the sample rate, got {frequency_hz}")
    periods = len(values) * frequency_hz / sample_rate_hz
    if periods < MIN_FIT_PERIODS:
        raise ValueError(f"the record holds {periods:.2f} periods of {frequency_hz:g} Hz, the fit needs at least "
                         f"{MIN_FIT_PERIODS}")

    phase = 2 * math.pi * frequency_hz / sample_rate_hz * np.arange(len(values))
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones(len(values))))
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(math.hypot(cosine, sine))


# NOISE TABLE

def read_noise_table(path):
    """Frequency and noise density (V/sqrt(Hz)) from the first two columns of an ngspice wrdata file."""
    path = str(path)
    rows = []
    columns = None
    try:
        with open(path, errors="replace") as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if columns is None:
                    columns = len(fields)
                if len(fields) != columns or columns % 2:
                    raise ValueError(f"{path}:{number}: {len(fields)} columns, expected frequency and value pairs "
                                     f"the same on every line")
                try:
                    numbers = [float(field) for field in fields]
                except ValueError:
                    raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
                frequency, density = numbers[:2]
                if not (math.isfinite(frequency) and frequency > 0):
                    raise ValueError(f"{path}:{number}: the frequency must be positive, got {fields[0]!r}")
                if not (math.isfinite(density) and density >= 0):
                    raise ValueError(f"{path}:{number}: the density must be finite and not negative, "
                                     f"got {fields[1]!r}")
                if rows and frequency <= rows[-1][0]:
                    raise ValueError(f"{path}:{number}: the frequency {fields[0]} does not rise")
                rows.append((frequency, density))
    except FileNotFoundError:
        raise ValueError(f"{path}: no such noise table") from None
    except OSError as error:
        raise ValueError(f"{path}: cannot read the noise table ({error})") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} points, a noise table needs at least 2")
    frequency, density = np.array(rows).T
    _check_noise_grid(frequency, path)
    return frequency, density


def _check_noise_grid(frequency, name):
    if frequency[0] > AUDIO_LOW_HZ or frequency[-1] < AUDIO_HIGH_HZ:
        raise ValueError(f"{name}: the grid {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not cover "
                         f"{AUDIO_LOW_HZ:g} Hz to {AUDIO_HIGH_HZ:g} Hz")


def noise_a_rms(frequency_hz, density):
    """A-weighted rms from 20 Hz to 20 kHz of a noise density (V/sqrt(Hz)) on a rising frequency grid."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency_hz.ndim != 1 or frequency_hz.shape != density.shape or len(frequency_hz) < 2:
        raise ValueError("the frequency grid and the density must be matching 1-D arrays of at least 2 points")
    if not (np.all(np.isfinite(frequency_hz)) and frequency_hz[0] > 0 and np.all(np.diff(frequency_hz) > 0)):
        raise ValueError("the frequency grid must be positive, finite and rising")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ValueError("the density must be finite and not negative")
    _check_noise_grid(frequency_hz, "noise density")

    # Power-law interpolation between grid points is exact for white and 1/f
    # noise. A zero density has no logarithm, so it falls back to linear.
    grid = np.union1d(np.geomspace(AUDIO_LOW_HZ, AUDIO_HIGH_HZ, NOISE_GRID_POINTS),
                      frequency_hz[(frequency_hz > AUDIO_LOW_HZ) & (frequency_hz < AUDIO_HIGH_HZ)])
    if np.all(density > 0):
        power = np.exp(np.interp(np.log(grid), np.log(frequency_hz), 2 * np.log(density)))
    else:
        power = np.interp(np.log(grid), np.log(frequency_hz), np.square(density))
    weighted = power * _a_power(grid)
    return float(math.sqrt(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(grid))))


# MODEL AGREEMENT

def agreement_pct(model, transistor):
    """Worse of the two signs' |model - transistor| / transistor in percent, and that sign."""
    worst_pct, worst_sign = -1.0, None
    for sign in ("pos", "neg"):
        if sign not in model or sign not in transistor:
            raise ValueError(f"both outputs need a {sign!r} value")
        model_v, transistor_v = float(model[sign]), float(transistor[sign])
        if not (math.isfinite(transistor_v) and transistor_v > 0):
            raise ValueError(f"the transistor {sign} output must be a positive magnitude, got {transistor_v}")
        if not (math.isfinite(model_v) and model_v >= 0):
            raise ValueError(f"the model {sign} output must be a magnitude of at least 0, got {model_v}")
        pct = abs(model_v - transistor_v) / transistor_v * 100
        if pct > worst_pct:
            worst_pct, worst_sign = pct, sign
    return worst_pct, worst_sign


# COMMAND LINE

class _Parser(argparse.ArgumentParser):
    # A usage error is one line on stderr, like every other error here.
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def _parser():
    parser = _Parser(prog="audio.py", description="Audio figures of the model's output series and noise tables.")
    commands = parser.add_subparsers(dest="command", required=True)

    tone_command = commands.add_parser("tone", help="dynamic range and THD+N of a tone in a series file")
    tone_command.add_argument("series", help="series file written by the model")
    tone_command.add_argument("--frequency", type=float, required=True, help="tone, Hz")
    tone_command.add_argument("--level", type=float, required=True, help="tone level, dBFS, at most 0")
    tone_command.add_argument("--extra-noise-v", type=float, default=0.0,
                              help="A-weighted rms added in power to the noise, V")
    tone_command.add_argument("--column", type=int, default=0, help="channel column, counted from 0")

    noise_command = commands.add_parser("noise", help="A-weighted rms of an ngspice noise table")
    noise_command.add_argument("table", help="wrdata file of frequency and V/sqrt(Hz)")
    return parser


def main(arguments=None):
    options = _parser().parse_args(arguments)
    try:
        if options.command == "tone":
            sample_rate_hz, values = read_series(options.series)
            if not 0 <= options.column < values.shape[1]:
                raise ValueError(f"{options.series}: no column {options.column}, "
                                 f"the file has {values.shape[1]} (counted from 0)")
            figures = tone_figures(values[:, options.column], sample_rate_hz, options.frequency, options.level,
                                   options.extra_noise_v)
            for name in ("dr_db", "thdn_db"):
                print(f"{name} = {figures[name]:.3f}")
            for name in ("fundamental_v", "full_scale_v", "noise_v"):
                print(f"{name} = {figures[name]:.6e}")
        else:
            print(f"noise_a_v = {noise_a_rms(*read_noise_table(options.table)):.6e}")
    except ValueError as error:
        print(f"audio.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
