# The pump's DVDD hold let go before its shifters had flipped

## What failed

`make sequence-corners` on 23 December (commit ced0f76, extracted channel, schematic pump) missed two rows at ff_cold on board c, whose pump shifters start with all four switches requested at full size:

| Figure | tt (CI) | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| sequence.peak_ma (at most 500) | 200 | 149 | 152 | **899** |
| sequence.cfn_margin_v (at least -0.3) | -0.186 | -0.246 | -0.164 | **-0.868** |

A copy of the ff_cold run folder with board c alone, the pump's inner nodes saved and a write line, showed the order of events. DVDD ramps from 5 to 10 us. At 8.08 us, with DVDD at 1.01 V, the hold let go (ready rose), but every shifter still held its preset: req1, req3 and req4 high and both soft bits at full size, while the clock outputs had been low since DVDD was 0.8 V. The interlock then turned S1 on at full size together with S2, which is its proper partner, and PVDD charged the empty flying and hold capacitors in series through the full switches: 0.7 A at 8.25 us, 0.9 A peak, CFN 0.87 V below VNEGP. The shifters flipped to the logic's state at 1.11 V (8.35 us), and the pump went on normally.

## Cause

The hold compared DVDD against a very weak pull-up (a 4/1 NMOS against a 20/0.42 PMOS), so it let go just above the thick-oxide NMOS threshold. A shifter overwrites a latched state only when its 3/0.5 pull-down NMOS, with DVDD on its gate, beats the 1.5/0.5 PMOS of the latch, which has all of PVDD on its gate, and that needs about 0.15 to 0.3 V more DVDD. The hold's comment claimed a trip near 1.2 V; the new hold bench measured 0.94 V at tt against a flip at 1.08 V (margin -0.14 V), so the fault was there at every corner and only ff_cold drew enough current to miss a row. The channel's own DVDD detector (3/0.42 against 4/0.42) was checked the same way and lets go 0.16 V (tt) and 0.20 V (ff_cold) after its shifters flip.

## Fix

cells/hd_pump.spice: the hold's sense is now a copy of the shifter's fight with the pull-down handicapped, 0.42/0.5 NMOS against a 0.52/0.5 PMOS (2.5 times weaker than the shifter's 2:1), with the same device types and lengths, so it tracks the shifters over process, temperature and both supplies. A half-strength pull-down joins once ready is high, for hysteresis. The pump draws about 10 to 30 uA more from PVDD while DVDD is up.

Two handicaps were tried before this one (benches/hold.spice through `signoff sim benches/crossings/crossings.toml hold --corner C --samples 0 -j 1`):

| Handicap | Lowest margin | Where | Highest release | Where |
| --- | --- | --- | --- | --- |
| 2:1 (0.42/0.5 against 0.42/0.5) | 0.111 V | slow_cold | 1.30 V | ff_cold |
| 3:1 (0.42/0.5 against 0.63/0.5) | 0.197 V | slow_cold | 1.56 V | ss_hot_dvdd_low |
| 2.5:1 with hysteresis (kept) | 0.153 V | slow_cold | 1.47 V | ss_hot_dvdd_low |

The 3:1 copy let go only 0.09 V below the lowest DVDD of the specification (1.65 V) at ss, 85 C with PVDD at 1.95 V.

## Test

- benches/hold.spice: hd_pump with every shifter preset against its input, DVDD ramping over 20 us with PVDD up, then falling. It prints release_v (DVDD where ready rises), flip_v (highest DVDD at which a shifter's first latch flips), margin_v (their difference), again_v (DVDD where ready falls again) and pvdd_ua. Own row sequence_hold_margin (at least 0.1 V) at every corner in CI, and row hold_margin in the crossings configuration.
- benches/hold_chan.spice: the same for hd_chan's detector, on the schematic, from `make crossings`; it is not in CI, because the drawn cell's inner nets have other names.
- The sequence bench at ss_cold, ss_hot and ff_cold again by `make sequence-corners`; the figures are in the README.

| Crossing (hold bench, kept sizes) | release_v | flip_v | margin_v | again_v | pvdd_ua |
| --- | --- | --- | --- | --- | --- |
| tt | 1.324 | 1.078 | 0.246 | 1.241 | 18.7 |
| ff_cold | 1.364 | 1.100 | 0.264 | 1.274 | 29.7 |
| ss_hot | 1.294 | 1.042 | 0.251 | 1.212 | 11.6 |
| slow_cold (ss_cold) | 1.270 | 1.117 | 0.153 | 1.192 | 10.5 |
| ss_cold_dvdd_low | 1.426 | 1.192 | 0.235 | 1.336 | 19.5 |
| ss_hot_dvdd_low | 1.467 | 1.101 | 0.366 | 1.361 | 18.8 |
| ff_cold_pvdd_low | 1.200 | 1.033 | 0.167 | 1.136 | 17.8 |
| dvdd_low | 1.409 | 1.107 | 0.302 | 1.313 | 23.5 |

Runs of 23 December, `signoff sim benches/crossings/crossings.toml hold --corner C --samples 0 -j 1`, schematic, seed 1. `make crossings` with the two hold benches then ran all 16 points of doc/crossings.md: the pump's margin spans 0.153 V (slow_cold) to 0.366 V, the release 1.20 to 1.47 V; the channel's detector spans 0.080 V (slow_cold) to 0.232 V, under 0.1 V at two points (listed in signoff/pending as hd_chan_detector_margin).
