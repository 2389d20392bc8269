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
| tt | 1.007 | 0.930 | 77 | 8.5 | 1.11 |
| ss_cold | 1.035 | 0.974 | 61 | 10.0 | 0.67 |
| ss_hot | 0.943 | 0.865 | 79 | 9.7 | 0.68 |
| ff_cold | 1.055 | 0.976 | 79 | 8.1 | 1.76 |

With PVDD at 0 V the detector draws 25 pA or less from DVDD.

## Whole circuit

Two benches replay the logic recorded with pvdd_ok switching at a chosen time, and each fails its run
unless the real detector switches inside the same sample window of the logic:

- pvdd_late: DVDD and en up from the start, PVDD ramping from 40.4 us over 2 us, discharged rails.
- pvdd_drop: charged rails, full size from 31 us, PVDD falling from 33.41 us and back from 40.4 us.

The first pvdd_late run gave a peak of 8.7 A at the PVDD source: the source charging the 10 uF board
capacitor while PVDD ramps (10 uF x 0.9 V/us), not the chip. Both benches now take peak_ma at the source
from 45 us, as the startup bench does once PVDD is steady, and print the current through the PVDD pins
as chip_peak_ma.

## Results

signoff sim of pvdd_late and pvdd_drop at each corner (tt in CI; the others from `make pvdd-corners`):

| Bench | Corner | Detector, us | peak_ma | chip_peak_ma | cfn_margin_v |
| --- | --- | --- | --- | --- | --- |
| pvdd_late | tt | up 41.999 | 407 | 849 | -0.179 |
| pvdd_late | ss_cold | up 42.148 | 353 | 726 | -0.194 |
| pvdd_late | ss_hot | up 42.031 | 307 | 625 | -0.156 |
| pvdd_late | ff_cold | up 41.956 | 478 | 1083 | -0.193 |
| pvdd_drop | tt | down 34.849, up 42.001 | 196 | 351 | -0.176 |
| pvdd_drop | ss_cold | down 34.709, up 42.153 | 193 | 510 | -0.221 |
| pvdd_drop | ss_hot | down 34.836, up 42.033 | 98 | 104 | -0.134 |
| pvdd_drop | ff_cold | down 34.879, up 41.957 | 249 | 474 | -0.223 |

Every detector edge lies inside its recorded sample window (41.662 to 42.278 us up, 34.500 to 35.116 us
down). The late start at ff_cold peaks at 478 mA against the 500 mA of the own row, the same as the
startup bench there (475 mA in the CI run of 22 December).
