# Modulator model

model/modulator.py is the third-order, 33-level sigma-delta modulator that makes the codes for hd_pwm. It runs at 64 Fs (3.072 MHz for Fs = 48 kHz), two codes a carrier, and maps an input x in [-1, 1] to code = 16 + 13.5 x plus shaped noise. Full scale therefore gives a pair sum of 59 ticks and its negative 5 ticks. Section III.1 of "A Stereo Audio DAC with Asymmetric PWM Power Amplifier" sets the approach: a third-order loop with an in-band zero pair, 64x oversampling, and out-of-band noise held below -60 dB at full scale so that the two channels' edges stay apart.

## Loop

The model is an error-feedback loop. It rounds its input to the nearest code and feeds the rounding error back through NTF - 1, so the codes are the input plus the error shaped by the noise transfer function (NTF).

- The NTF has one zero at DC and a pair at sqrt(3/5) times the band edge, the optimum for order 3.
- Its poles are a third-order Butterworth high-pass set, scaled until the highest out-of-band gain is 1.5.
- Triangular dither of +-0.5 code is added ahead of the rounding. Without it the rounding error follows the input and leaves out-of-band spurs (see modulator_out_of_band.md).

| Coefficient | z^0 | z^-1 | z^-2 | z^-3 |
| --- | --- | --- | --- | --- |
| NTF numerator | 1 | -2.99855 | 2.99855 | -1 |
| NTF denominator | 1 | -2.19889 | 1.68843 | -0.44409 |

Near clipping the loop keeps feeding back the rounding error of the unclipped value, and the code is clipped to 0 or 32 afterwards. The fed-back error never exceeds one code, so the loop stays stable at any input, and an overload only clips the codes, with the clipped part left unshaped. At 0 dBFS the codes span 1 to 31 and none are clipped. At -1.5 dBFS they span 4 to 28.

The dither comes from numpy's default generator with a fixed seed (1 for the left channel, 2 for the right), so a code file is reproduced exactly by the command in its header.

## Spectrum figures

Every figure is read from Hann-windowed spectra of 65536 codes (46.875 Hz bins), scaled so that a full-scale sine (13.5 codes) on one bin reads 0 dB. Out of band means from 24.05 kHz to just below the Nyquist frequency.

- The out-of-band noise peak is the highest bin of the power spectra of 16 segments of 65536 codes, averaged with no overlap, after 4096 codes to settle. It must be below -60 dB at full scale. modulator_out_of_band.md gives the definition and the readings.
- The highest out-of-band bin of one periodogram of the last 65536 codes is printed beside it. It is a draw about 10 dB above the noise mean and is not held to -60 dB.
- In-band SQNR is taken from 20 Hz to 20 kHz, with the tone's seven bins as the signal.

`python3 model/modulator.py figures --level L --bin B` prints them for a tone on bin B (21 is 984.4 Hz).

| Tone | Out-of-band noise peak (averaged) | Highest out-of-band bin of one periodogram |
| --- | --- | --- |
| 984.4 Hz, 0 dBFS | -64.68 dB | -57.87 dB |
| 6046.9 Hz, 0 dBFS | -64.48 dB | -57.16 dB |
| 984.4 Hz, -1.5 dBFS | -64.93 dB | -58.52 dB |
| 984.4 Hz, -60 dBFS | -65.17 dB | -58.92 dB |

The in-band figures below were taken from runs of 69632 codes, before the out-of-band figure was averaged. The command now runs 1052672 codes and reads the SQNR from the last 65536 of them.

| Tone | In-band SQNR | Clipped codes |
| --- | --- | --- |
| 984.4 Hz, 0 dBFS | 117.6 dB | 0 |
| 6046.9 Hz, 0 dBFS | 117.3 dB | 0 |
| 984.4 Hz, -1.5 dBFS | 116.3 dB | 0 |
| 984.4 Hz, -60 dBFS | 57.4 dB | 0 |

The -60 dBFS run puts the modulator's own unweighted dynamic range at about 117 dB.

## Code files

`python3 model/modulator.py tone --frequency F --level L --samples N [--invert-right] [--seed S] --output FILE` writes N codes a channel as N/2 lines of `left_a left_b right_a right_b`. The first line records the command that made the file, and lines starting with # are comments for the cosim player. With --invert-right the right channel gets the negated tone through its own loop. A level above 0 dBFS, an odd or missing sample count, a frequency outside 0 to 24 kHz or an output folder that does not exist stops the command with a message and exit status 2.

tests/cases/tone_12k_codes.txt holds a 12 kHz tone at -1.5 dBFS with the right channel inverted, 280 codes a channel (`make tone-codes`). Its 140 carriers cover 91 us, which the tone bench's 84.7 us record plays with room for the carriers before the first take. The player holds mid-scale after the last line. tests/cases/logic_tone_codes.txt, a 10 kHz tone at 0 dBFS of 640 codes, drives the logic testbench.

The model takes about 2 s of one core for 1.5 million codes (0.5 s of audio) a channel.

## Tests

`python3 -m pytest -q tests/test_modulator.py` runs 40 tests in about 6 s. They need numpy and pytest.

| Test | Check |
| --- | --- |
| DC mean | x = 0.5, -0.5 and 0 give mean codes 22.75, 9.25 and 16 within 0.01 |
| Fundamental | 13.5 x 10^(L/20) codes within 0.2% at 0, -1.5 and -20 dBFS |
| Sign | a positive half sine raises the codes |
| NTF | highest gain 1.5, poles inside the unit circle, in-band gain below -50 dB |
| Out-of-band figure | white noise of variance 1/12 reads -73.8 dB a bin (band mean within 0.05 dB, highest bin 2.9 to 5.0 dB above it), a planted -33.1 dB spur is found at its level within 0.1 dB and within half a bin, on a bin at both ends of the band and half and a quarter of a bin off, a spur at 23.95 kHz is not counted, the single-periodogram reading is kept, garbled codes fail |
| Out of band | averaged noise peak below -60 dB at 0 dBFS for 984 Hz and 6047 Hz, the peak within the white-noise spread of its neighbours, SQNR above 110 dB, the figures command prints what the model computes |
| Range | no clipping at -1.5 dBFS over 200,000 codes, codes within 0 to 32 through a 1.4x overload and back to normal after it |
| Code file | the committed file is reproduced by its header command, covers 222 us, right channel in antiphase, fundamental within 2% |
| Errors | bad or missing level, odd sample count, frequency out of range, a missing output folder and a figures tone bin outside the audio band fail with a clear message |
