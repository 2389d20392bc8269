# Mute ramp

## Design

With ramp high, hd_pwm starts the pump at enable and keeps both channels off (off_l and off_r high) for
READY_CARRIERS = 80 carriers (52.1 us). The pump reaches full size at carrier 48, and VNEG then settles
with the pump's output resistance against the hold capacitor (about 3 us) for 32 more carriers. A count
was chosen over a sense of VNEG against -PVDD because it needs no new analog block and no threshold that
moves with corner; the ramp bench shows that VNEG is within 3 mV of its final value at the start at every
corner (vneg_step_mv, -2.9 to +1.0 mV).

Each channel then starts at its own carrier boundary (the left at tick 0, the right at tick k) and plays
one carrier of mid code (16, 16) whatever its codes. A mid-code carrier is low from tick 0 to 16, high to
48 and low to 64, so it starts half-way through its low phase. That is where the steady inductor current
of a 50% waveform passes through its mean, which is zero with no load current, so starting there from a
discharged filter leaves the inductor on its steady triangle from the first edge, with no current step to
ring the filter. The same holds in reverse on disable: each channel stops at its own boundary, at the same
point of its carrier, so the inductor carries only its mean current when both devices turn off. This is
why hd_top now has one off a channel (off_l, off_r). With one off for both, the right channel at offset 16
would start and stop at its falling edge, with the full ripple current (about 13 mA) in the inductor, which
rings the filter at about 60 mV.

With ramp low the channels switch from enable, as the specification's start-up row states, and the
startup bench records click_on_v in that mode.

## What remains

The start itself is clean. The earpiece voltage then settles at the channel's mid-code DC offset, and the
A-weighted click is that offset's step (an A-weighted step peaks at 0.97 of its height about 57 us after
it). The offset is mostly the pump's droop under the self-load of the gate drivers: VNEG sits 2.2 to 2.8
mV above -PVDD at idle, which puts (PVDD + VNEG)/2 = 1.1 to 1.4 mV on each output, and each channel's
own edge timing adds another 0.3 to 1.4 mV. Nothing is trimmed, so no fixed correction can hold that spread
under 1 mV at every corner.

| Corner | Click on enable, L and R, mV | Rail term (PVDD + VNEG)/2, mV | VNEG move in the 10 us before the start, mV | Peak PVDD current, mA |
| --- | --- | --- | --- | --- |
| tt | 1.63, 1.89 | 1.28 | 12.5 | 477 |
| ss_cold | 1.63, 1.81 | 1.11 | 22.8 | 389 |
| ss_hot | 2.12, 2.24 | 1.41 | 41.8 | 351 |
| ff_cold | 2.54, 1.58 | 1.13 | 3.9 | 649 |

Runs: `sh benches/run_benches.sh build/benches.toml build/ramp_all2 "tt ss_cold ss_hot ff_cold" ramp ramp_off`
(the same decks as `make ramp-corners`) on 24 December, with 210 us enable runs; the deck now stops at
170 us, 19 us after the latest peak seen. ready_us was 52.25 us at every corner.

Note that the pump's inrush with the channels off reaches 649 mA at ff_cold, against 477 mA in the
startup bench at ff_cold with the channels switching (CI of commit 55e5892). No row holds it, and it is
listed.

## Attempts on the click

1. The start and stop above, at the carrier point where the inductor current is at its mean, with one
   forced mid-code carrier. Click 1.58 to 2.54 mV on enable (table above); the disable figures are in the
   README.
2. A designed rise-to-fall skew in each channel to cancel the rail term: on a copy of the idle deck at tt
   the NOR input device of hd_drv (Xnorn1) made 2.9 times weaker moved the left offset by only -0.25 mV,
   so a cancelling skew of about 0.35 ns would need a delay stage of its own, and its own spread over
   corners adds to the 1 mV spread of the offsets. Not taken further.

3. A fade of the switching itself, so that the offset grows over many carriers instead of stepping. A
   linear rise over T cuts the A-weighted peak of a step to 0.70 of its height at T = 200 us, 0.45 at 400
   us and 0.27 at 667 us (the A-weighting's 738 Hz pole sets the scale), so at least 0.5 ms is needed for
   the worst 2.5 mV offset. Each channel played mid-code carriers from its first boundary, switching only
   in the carriers that a first-order accumulator picked, with a density rising from 1/1024 to 1 over 1024
   carriers (667 us), and was off in the others. rtl/hd_pwm.sv was not changed: benches/ramp_fade.py
   rewrites the channels of the recorded ramp stimulus, and `make ramp-fade` runs benches/ramp_fade.spice
   (800 us, about 40 minutes of one core). At tt the click was 1.32 mV left and 1.09 mV right, against
   1.63 and 1.89 mV without the fade, with the peaks at 733 and 715 us, at the end of the fade.

   The carrier-averaged earpiece voltage did not follow the fade. It wandered between -0.57 and +2.17 mV
   (-0.57 at 200 us, +0.64 at 500 us, +1.65 at 650 us, +2.17 at 720 us) where the fade alone would give 0.3
   to 1.5 mV. Each stop leaves the inductor with no current, and each start begins its triangle from zero,
   so whatever current the filter's 34 kHz ring carried at that boundary is removed or added as a step.
   With about 500 stops and starts in the fade these steps keep the ring going. The inductor current was
   not saved in this run, so that cause is inferred from the output alone. A fade that only gates whole
   carriers therefore leaves about 1.3 mV, and its 800 us run is four times the CPU that one CI run may
   take, so it was not taken into the design.

   The first run of this experiment replayed the 170 us ramp record and gave 13 mV, because the pump's
   clock stopped where that record ended and VNEG drooped under the channels. benches/ramp_fade.py now
   refuses a record whose pump clock ends before the run.

Three attempts are recorded. The click rows stay listed in signoff/pending with their best figures until
the whole specification is built.
