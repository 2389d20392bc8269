# The soft start ran out while PVDD was missing (design review case C1)

## What failed

hd_pwm counted its soft-start carriers from enable whatever PVDD did, and the pump's hold senses only
DVDD. With DVDD up, en high and PVDD at 0 V, the count reached full size after 31 us; a PVDD that arrived
later, or came back after a dropout, met S1 and S3 at full size with the rail far from -PVDD. The sequence
bench only ever brought DVDD late, so no run showed it.

The case held. The pvdd_late deck at tt, run on a copy with the logic recorded as if PVDD were present
throughout (the logic of the design before the fix, so the pump went to full size at 31 us), peaked at
1225 mA at the PVDD source once PVDD was steady, 2161 mA through the PVDD pins, and took CFN to -0.289 V
below VNEGP.

## Fix

- cells/hd_pdet.spice: a PVDD-present detector in the DVDD domain. A high-voltage NMOS with PVDD on its
  gate pulls a sense node down against a pull-up of about 1 uA from DVDD, and an inverter gives pvdd_ok.
  A second sense device joins once pvdd_ok is high, for hysteresis.
- rtl/hd_pwm.sv: pvdd_ok passes a two-flop synchronizer, and a PVDD seen missing at any clock since the
  last sample acts as en low at that sample. The channels and the pump stop at the next carrier boundary
  and the soft count starts again from 1/16 once PVDD has been present for a whole sample window.
- The RTL bench checks a three-clock glitch, a long absence and the return (8 checks).

## Detector, block bench (benches/pdet.spice, `signoff sim` on a copy of the configuration with the bench)

PVDD ramps 0 to PVDD over 20 us and back, then steps up.

| Corner | Trip up, V | Trip down, V | Hysteresis, mV | Delay on a step, ns | DVDD current, uA |
| --- | --- | --- | --- | --- | --- |
| tt | 1.240 | 1.136 | 103 | 12.9 | 1.11 |
| ss_cold | 1.197 | 1.122 | 76 | 14.6 | 0.67 |
| ss_hot | 1.151 | 1.055 | 96 | 15.5 | 0.68 |
| ff_cold | 1.312 | 1.200 | 112 | 11.2 | 1.76 |

These are the sizes of 24 December (sense W/L 1/7, hysteresis 0.5/7, doc/notes/low_pvdd.md). The first
sizes (1/2 and 1/2) tripped at 1.007, 1.035, 0.943 and 1.055 V, below the output PMOS's threshold at
ss_cold.

With PVDD at 0 V the detector with its first sizes drew 25 pA or less from DVDD; this was not measured again.

## Whole circuit

Two benches replay the logic recorded with pvdd_ok switching at a chosen time, and each fails its run
unless the real detector switches inside the same sample window of the logic:

- pvdd_late: DVDD and en up from the start, PVDD ramping from 40.1 us over 2 us, discharged rails.
- pvdd_drop: charged rails, full size from 31 us, PVDD falling from 33.61 us and back from 40.1 us.

The ramps started 0.3 us later (40.4 and 33.41 us) until the detector's trip was raised to about 1.2 V
(doc/notes/low_pvdd.md), which put its edges outside their windows at ss_cold.

The first pvdd_late run gave a peak of 8.7 A at the PVDD source: the source charging the 10 uF board
capacitor while PVDD ramps (10 uF x 0.9 V/us), not the chip. Both benches now take peak_ma at the source
from 45 us, as the startup bench does once PVDD is steady, and print the current through the PVDD pins
as chip_peak_ma.

## Results

signoff sim of pvdd_late and pvdd_drop at the four corners on 24 December, with the raised trip, the
redrawn channel and the ramps above (`sh benches/run_benches.sh build/benches.toml build/pvdd_check ...`,
the decks of `make pvdd-corners`):

| Bench | Corner | Detector, us | peak_ma | chip_peak_ma | cfn_margin_v |
| --- | --- | --- | --- | --- | --- |
| pvdd_late | tt | up 41.979 | 407 | 848 | -0.166 |
| pvdd_late | ss_cold | up 42.060 | 354 | 725 | -0.193 |
| pvdd_late | ss_hot | up 42.004 | 308 | 625 | -0.159 |
| pvdd_late | ff_cold | up 41.938 | 478 | 1080 | -0.198 |
| pvdd_drop | tt | down 34.804, up 41.967 | 242 | 444 | -0.167 |
| pvdd_drop | ss_cold | down 34.698, up 42.065 | 59 | 182 | -0.222 |
| pvdd_drop | ss_hot | down 34.794, up 41.996 | 178 | 324 | -0.187 |
| pvdd_drop | ff_cold | down 34.865, up 41.936 | 383 | 709 | -0.201 |

Every detector edge lies inside its recorded sample window (41.662 to 42.278 us up, 34.500 to 35.116 us
down), at least 0.12 us from either end. The late start at ff_cold peaks at 478 mA against the 500 mA of
the own row.

The figures before the trip was raised, with the earlier channel (23 December): pvdd_late 407, 353, 307
and 478 mA and pvdd_drop 196, 193, 98 and 249 mA at tt, ss_cold, ss_hot and ff_cold.
