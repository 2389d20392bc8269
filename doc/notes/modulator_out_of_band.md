# Out-of-band spurs of the modulator

## What failed

The first version of model/modulator.py had no dither. For a full-scale tone at 6046.9 Hz, the highest out-of-band bin of the 65536-point Hann spectrum was -52.2 dB and the out-of-band noise peak, averaged over 32 bins, was -62.9 dB, against the bound of -60 dB. At 984.4 Hz the highest bin was -55.8 dB.

## Cause

With only mild noise shaping (out-of-band gain 1.5) the rounding error follows the slowly moving input instead of looking like white noise, so it forms spurs above the noise floor. Trials with lower out-of-band gain (1.2 and 1.3) made the spurs worse.

Note that even white rounding noise cannot keep every single bin below -60 dB. Its level is -73.8 dB per bin for a full-scale sine of 13.5 codes, and the highest of some 32,000 out-of-band bins sits about 10 dB above the mean. The unit test therefore holds the noise level averaged over 32 bins below -60 dB and reports the highest bin beside it. Read bin by bin, the specification's -60 dB is not met (highest bin -58.5 to -58.7 dB), and the row stays in signoff/pending.

## Fix

Triangular dither of +-0.5 code is added ahead of the rounding, inside the loop, so it is shaped like the rounding error. It adds half the rounding error's power, but the out-of-band noise peak still falls because the spurs go. The seed is fixed, so code files stay reproducible.

## Run

`python3 model/modulator.py figures --bin 129` then gave an out-of-band noise peak of -65.40 dB and a highest bin of -58.66 dB, with an in-band SQNR of 117.3 dB. test_out_of_band_noise_below_60_db covers both tones.

## Later trial

Gentler noise transfer functions were tried once more at full scale and bin 21 (out-of-band gain 1.35, 1.25 and 1.2 in place of 1.5, the modulator otherwise unchanged, in a scratch copy). The highest bin came out at -58.6, -59.7 and -59.0 dB, the 32-bin peak at -66.4 to -66.9 dB, and the in-band SQNR fell from 117.6 dB to 110.3, 103.0 and 99.5 dB. None met -60 dB bin by bin, so the gain stays at 1.5.
