# Out-of-band noise of the modulator

The out-of-band noise peak of the codes must be below -60 dB at full scale. We read it from an averaged spectrum, as follows:

- The run is a full-scale tone (13.5 codes amplitude, a pair sum of 59 ticks) of 4096 codes to settle and then 16 segments of 65536 codes at 3.072 MHz.
- Every segment has its mean removed and is Hann-windowed. The 16 power spectra are averaged with no overlap (Welch), which gives 46.875 Hz bins.
- 0 dB is a full-scale sine on one bin.
- The band runs from bin 513 (24.05 kHz, the first bin above Fs/2) to bin 32767, the last bin below the Nyquist frequency.
- The figure is the highest bin of the averaged spectrum in that band.

Averaging keeps a spur at its full height, because a steady sine puts the same power in its bin in every segment, while each noise bin moves towards its mean. For white noise the highest of the 32255 averaged bins lies 2.9 to 5.0 dB above the mean (each bound fails with a chance of 1e-4, from the gamma distribution of a mean of 16 exponential powers). One periodogram's highest out-of-band bin of the last 65536 codes is still computed and printed beside the figure, but it is not held to -60 dB.

## Readings

`python3 model/modulator.py figures --bin B --level L` prints both readings, the spectrum's settings and the in-band figures. We ran it for these tones:

| Tone | Averaged peak | Averaged peak frequency | Averaged mean | One periodogram's highest bin | Clipped codes |
| --- | --- | --- | --- | --- | --- |
| bin 21 (984.4 Hz), 0 dBFS | -64.68 dB | 1253.2 kHz | -69.02 dB | -57.87 dB | 0 |
| bin 129 (6046.9 Hz), 0 dBFS | -64.48 dB | 559.5 kHz | -69.04 dB | -57.16 dB | 0 |
| bin 21, -1.5 dBFS | -64.93 dB | 1104.2 kHz | -69.06 dB | -58.52 dB | 0 |
| bin 21, -60 dBFS | -65.17 dB | 366.4 kHz | -69.47 dB | -58.92 dB | 0 |

The full-scale peak therefore meets -60 dB with 4.5 dB to spare. At bins 21 and 129 the averaged peak stands 4.0 dB above the mean of its 64 neighbours, which is within the spread of white noise, so it is noise and not a spur. test_out_of_band_noise_below_60_db holds both full-scale tones to -60 dB and to that spread.

## Why the single-bin reading missed

The earlier figure was the highest out-of-band bin of one 65536-point periodogram, -58.5 dB at bin 21. Each bin of one periodogram is an exponential draw about the noise mean, so the highest of 32255 bins sits about 10 dB above the mean (the median of that maximum is 10.3 dB). The reading also depends on the number of points, because the noise in a bin falls with the bin width while the sine stays in one bin. For the bin-21 run above, the highest bin of one periodogram of the last 16384, 65536, 262144 and 1048576 codes was -52.8, -57.9, -63.6 and -69.5 dB. The averaged figure fixes the bin width at 46.875 Hz and removes most of the draw.

White rounding noise of variance 1/12 reads 4 sigma^2 ENBW / (A^2 N) = -73.8 dB a bin in this spectrum (ENBW 1.5, A = 13.5, N = 65536). The modulator's mean of -69.0 dB is higher because the dither adds half the rounding noise's power and the noise transfer function has a gain of up to 1.5 out of band.

## Dither and the noise transfer function

The first model had no dither. Its rounding error followed the slowly moving input and left spurs, with a highest bin of -52.2 dB at 6046.9 Hz and -55.8 dB at 984.4 Hz. Triangular dither of +-0.5 code ahead of the rounding removed them. Gentler noise transfer functions (out-of-band gain 1.2 to 1.35 in place of 1.5) were tried on the single-bin reading and cost 7 to 18 dB of in-band SQNR, so the gain stays at 1.5.
