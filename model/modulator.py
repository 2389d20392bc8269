#!/usr/bin/env python3
import argparse
import functools
import math
import shlex
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

# CODE SCALE
SAMPLE_RATE = 48e3
OVERSAMPLING = 64
CODE_RATE = SAMPLE_RATE * OVERSAMPLING  # 3.072 MHz, two codes a carrier
MID_CODE = 16
CODE_SCALE = 13.5  # codes per unit input, so full scale is a pair sum of 59 ticks
TOP_CODE = 32

# LOOP
NTF_H_INF = 1.5
# Triangular dither of +-0.5 code ahead of the quantizer. Without it the
# rounding error follows the input and leaves out-of-band spurs about 10 dB
# above the noise floor.
DITHER = 0.5
SEED = 1

# SPECTRUM
SPECTRUM_POINTS = 65536
BIN_WIDTH = CODE_RATE / SPECTRUM_POINTS  # 46.875 Hz
SEGMENTS = 16  # Hann periodograms averaged for the out-of-band figure, not overlapping
AUDIO_BAND = 20e3
FIRST_OUT_OF_BAND_BIN = int(SAMPLE_RATE / 2 / BIN_WIDTH) + 1  # 24.05 kHz, first bin above Fs/2
END_OUT_OF_BAND_BIN = SPECTRUM_POINTS // 2  # Nyquist, not included
SETTLE = 4096  # codes run ahead of every spectrum


def _response(zeros, poles, omega):
    point = np.exp(1j * omega)
    numerator = np.prod([point - zero for zero in zeros], axis=0)
    denominator = np.prod([point - pole for pole in poles], axis=0)
    return np.abs(numerator / denominator)


def _poles(cutoff):
    # Third-order Butterworth high-pass poles through the bilinear transform.
    prototype = np.exp(1j * math.pi * np.array([4, 6, 8]) / 6)
    analog = 2 * math.tan(cutoff / 2) / prototype
    return (1 + analog / 2) / (1 - analog / 2)


@functools.lru_cache(maxsize=None)
def ntf_coefficients(h_inf=NTF_H_INF, oversampling=OVERSAMPLING):
    """Numerator and denominator of the noise transfer function, both monic."""
    # One zero at DC and a pair at the optimum in-band frequency for order 3.
    angle = math.sqrt(3 / 5) * math.pi / oversampling
    zeros = np.array([1.0, np.exp(1j * angle), np.exp(-1j * angle)])
    omega = np.linspace(0, math.pi, 8193)

    # Out-of-band gain rises with the pole cutoff above about 0.1 rad.
    low, high = 0.1, 3.0
    for _ in range(80):
        middle = math.sqrt(low * high)
        if _response(zeros, _poles(middle), omega).max() > h_inf:
            high = middle
        else:
            low = middle
    numerator = np.real(np.poly(zeros))
    denominator = np.real(np.poly(_poles(low)))
    return numerator, denominator


def modulate(signal, seed=SEED):
    """Codes 0 to 32 for an input signal scaled so that +-1 is full scale.

    Returns the codes and the number of codes clipped at 0 or 32.
    """
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or not np.all(np.isfinite(signal)):
        raise ValueError("the input must be a one-dimensional finite signal")
    numerator, denominator = ntf_coefficients()
    feed = [float(value) for value in numerator - denominator]
    back = [float(value) for value in denominator]
    target = MID_CODE + CODE_SCALE * signal
    generator = np.random.default_rng(seed)
    dither = DITHER * (generator.random(len(signal)) - generator.random(len(signal)))

    # Error feedback: the loop filters its own rounding error, and the code is
    # clipped after it, so an overload only clips and never upsets the loop.
    codes = np.empty(len(signal), dtype=np.int64)
    error_1 = error_2 = error_3 = 0.0
    shaped_1 = shaped_2 = shaped_3 = 0.0
    clipped = 0
    for index in range(len(signal)):
        shaped = (feed[1] * error_1 + feed[2] * error_2 + feed[3] * error_3
                  - back[1] * shaped_1 - back[2] * shaped_2 - back[3] * shaped_3)
        wanted = target[index] + shaped
        code = math.floor(wanted + dither[index] + 0.5)
        error_3, error_2, error_1 = error_2, error_1, code - wanted
        shaped_3, shaped_2, shaped_1 = shaped_2, shaped_1, shaped
        if code < 0:
            code = 0
            clipped += 1
        elif code > TOP_CODE:
            code = TOP_CODE
            clipped += 1
        codes[index] = code
    return codes, clipped


def tone(frequency, level_db, samples, invert=False):
    """A sine at the code rate, level in dBFS, starting at phase zero."""
    amplitude = 10 ** (level_db / 20) * (-1 if invert else 1)
    return amplitude * np.sin(2 * math.pi * frequency / CODE_RATE * np.arange(samples))


# SPECTRUM FIGURES

def _last_codes(codes, count):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1:
        raise ValueError(f"the codes must be a one-dimensional sequence, got shape {codes.shape}")
    if len(codes) < count:
        raise ValueError(f"the spectrum needs at least {count} codes, got {len(codes)}")
    if not np.all(np.isfinite(codes)):
        raise ValueError("the codes must be finite numbers")
    return codes[-count:]


def _periodograms(segments):
    """Hann periodogram of each row, 1 at a full-scale sine on a bin."""
    window = np.hanning(SPECTRUM_POINTS + 1)[:-1]
    centred = segments - segments.mean(axis=-1, keepdims=True)
    transform = np.fft.rfft(centred * window, axis=-1)
    return (np.abs(transform) / (window.sum() / 2 * CODE_SCALE)) ** 2


def spectrum_db(codes):
    """One Hann periodogram of the last SPECTRUM_POINTS codes, 0 dB at a full-scale sine."""
    power = _periodograms(_last_codes(codes, SPECTRUM_POINTS))
    return 10 * np.log10(np.maximum(power, 1e-40))


def averaged_spectrum_db(codes):
    """Mean of the Hann periodograms of the last SEGMENTS blocks of SPECTRUM_POINTS codes, 0 dB at a full-scale sine."""
    segments = _last_codes(codes, SEGMENTS * SPECTRUM_POINTS).reshape(SEGMENTS, SPECTRUM_POINTS)
    power = _periodograms(segments).mean(axis=0)
    return 10 * np.log10(np.maximum(power, 1e-40))


class OutOfBand(NamedTuple):
    peak_db: float  # highest bin of the averaged spectrum, held below -60 dB
    peak_hz: float
    mean_db: float  # mean of the averaged spectrum over the band
    single_peak_db: float  # highest bin of one periodogram of the last SPECTRUM_POINTS codes


def out_of_band_peak(codes):
    """Out-of-band figures from just above Fs/2 to below the Nyquist frequency."""
    band = slice(FIRST_OUT_OF_BAND_BIN, END_OUT_OF_BAND_BIN)
    averaged = 10 ** (averaged_spectrum_db(codes)[band] / 10)
    single = spectrum_db(codes)[band]
    peak = int(averaged.argmax())
    return OutOfBand(peak_db=10 * math.log10(averaged[peak]),
                     peak_hz=(FIRST_OUT_OF_BAND_BIN + peak) * BIN_WIDTH,
                     mean_db=10 * math.log10(averaged.mean()),
                     single_peak_db=float(single.max()))


def in_band_sqnr(codes, frequency):
    """Signal to noise from 20 Hz to 20 kHz for a tone on an exact bin."""
    power = 10 ** (spectrum_db(codes) / 10)
    resolution = CODE_RATE / SPECTRUM_POINTS
    tone_bin = frequency / resolution
    if abs(tone_bin - round(tone_bin)) > 1e-6:
        raise ValueError(f"{frequency} Hz is not on a bin of the {SPECTRUM_POINTS}-point spectrum")
    tone_bin = round(tone_bin)
    signal = power[tone_bin - 3:tone_bin + 4].sum()
    band = power[math.ceil(20 / resolution):int(AUDIO_BAND / resolution) + 1].sum()
    return 10 * math.log10(signal / (band - signal))


def fundamental_codes(codes, frequency):
    """Amplitude in codes of a tone on an exact bin."""
    resolution = CODE_RATE / SPECTRUM_POINTS
    return CODE_SCALE * 10 ** (spectrum_db(codes)[round(frequency / resolution)] / 20)


# CODE FILE

def write_code_file(path, left, right, command):
    if len(left) != len(right) or len(left) % 2:
        raise ValueError("both channels need the same even number of codes")
    lines = [f"# generated by: {command}", "# left_a left_b right_a right_b, one carrier a line"]
    for index in range(0, len(left), 2):
        lines.append(f"{left[index]} {left[index + 1]} {right[index]} {right[index + 1]}")
    Path(path).write_text("\n".join(lines) + "\n")


# COMMAND LINE

def _parser():
    parser = argparse.ArgumentParser(
        prog="modulator.py",
        description="Third-order 33-level sigma-delta modulator making hd_pwm code files.")
    commands = parser.add_subparsers(dest="command", required=True)

    tone_command = commands.add_parser("tone", help="write the codes of a sine to a code file")
    tone_command.add_argument("--frequency", type=float, required=True, help="Hz, below 24 kHz")
    tone_command.add_argument("--level", type=float, required=True, help="dBFS, at most 0")
    tone_command.add_argument("--samples", type=int, required=True, help="codes a channel, even")
    tone_command.add_argument("--invert-right", action="store_true", help="right channel in antiphase")
    tone_command.add_argument("--idle", choices=("left", "right"), help="channel held at mid code")
    tone_command.add_argument("--seed", type=int, default=SEED, help="dither seed")
    tone_command.add_argument("--output", required=True, help="code file to write")

    figures_command = commands.add_parser("figures", help="print spectrum figures for a tone")
    figures_command.add_argument("--level", type=float, default=0.0, help="dBFS, at most 0")
    figures_command.add_argument("--bin", type=int, default=21, help="tone bin of the spectrum")
    return parser, {"tone": tone_command, "figures": figures_command}


def _check_level(parser, level):
    if not math.isfinite(level) or level > 0:
        parser.error(f"--level must be a finite number of dBFS at most 0, got {level}")


def main(arguments=None):
    top, commands = _parser()
    options = top.parse_args(arguments)
    parser = commands[options.command]
    _check_level(parser, options.level)

    if options.command == "figures":
        frequency = options.bin * BIN_WIDTH
        if not 1 <= options.bin < AUDIO_BAND / BIN_WIDTH:
            parser.error(f"--bin must put the tone inside the audio band, got {options.bin}")
        codes, clipped = modulate(tone(frequency, options.level, SEGMENTS * SPECTRUM_POINTS + SETTLE))
        figures = out_of_band_peak(codes)
        print(f"tone_hz = {frequency:.3f}")
        print(f"spectrum = {SEGMENTS} Hann-windowed segments of {SPECTRUM_POINTS} codes, not overlapping, "
              f"power spectra averaged, {BIN_WIDTH:.3f} Hz bins")
        print(f"oob_band_hz = {FIRST_OUT_OF_BAND_BIN * BIN_WIDTH:.3f} to {(END_OUT_OF_BAND_BIN - 1) * BIN_WIDTH:.3f}")
        print(f"oob_averaged_peak_db = {figures.peak_db:.2f}")
        print(f"oob_averaged_peak_hz = {figures.peak_hz:.3f}")
        print(f"oob_averaged_mean_db = {figures.mean_db:.2f}")
        print(f"oob_single_periodogram_peak_db = {figures.single_peak_db:.2f}")
        print(f"sqnr_db = {in_band_sqnr(codes, frequency):.2f}")
        print(f"clipped_codes = {clipped}")
        return 0

    if not 0 < options.frequency < SAMPLE_RATE / 2:
        parser.error(f"--frequency must be between 0 and {SAMPLE_RATE / 2:.0f} Hz, got {options.frequency}")
    if options.samples <= 0 or options.samples % 2:
        parser.error(f"--samples must be a positive even count (two codes a carrier), got {options.samples}")
    output = Path(options.output)
    if output.is_dir() or not output.parent.is_dir():
        parser.error(f"cannot write the code file {output}: its folder does not exist or it is a folder")

    if options.idle == "right" and options.invert_right:
        parser.error("--invert-right needs a right channel that plays the tone")
    idle = (np.full(options.samples, MID_CODE, dtype=np.int64), 0)
    if options.idle == "left":
        left, clipped_left = idle
    else:
        left, clipped_left = modulate(tone(options.frequency, options.level, options.samples), seed=options.seed)
    if options.idle == "right":
        right, clipped_right = idle
    else:
        right, clipped_right = modulate(tone(options.frequency, options.level, options.samples,
                                             invert=options.invert_right), seed=options.seed + 1)
    command = shlex.join(["python3"] + (sys.argv if arguments is None else ["model/modulator.py"] + arguments))
    try:
        write_code_file(output, left, right, command)
    except OSError as error:
        parser.error(f"cannot write the code file {output}: {error.strerror}")
    if clipped_left or clipped_right:
        print(f"modulator.py: {clipped_left} left and {clipped_right} right codes clipped", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
