Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below has its
failing case, its severity, the fix taken into the architecture and the test or run that covers it. The
result column gives what the covering run showed at the typical corner so far; a finding whose run has not
been made yet says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - S2 conducts from GND with its body at VNEG, so at ss_cold its threshold nears its 1.65 V gate drive
       and the pump misses its resistance.
     - high
     - S2 in its own isolated p-well tied to CFN; every switch sized at ss_cold and ss_hot.
     - output_negative at every corner: 1.22 V at ss_hot, 1.25 V at ss_cold (met, schematic). The
       pump's own output-resistance bench is not part of sign-off yet.
   * - R2
     - Pin loops of 0.32 ohm made a 1.5 ohm pump need 7 to 9 mW of gate drive, so idle reached 9.6 to
       11.8 mW.
     - high
     - Pump at 1.8 ohm at ss_hot and ss_cold, output devices at 1.0 ohm, S3 driven GND to PVDD.
     - idle_power at tt: 6.44 mW (met); output rows met at every corner, 1.22 V the least.
   * - R3
     - About 1500 steps a carrier made 15-minute runs and 240 core-minutes of CI.
     - high
     - DC points run from initial conditions, the tone one period after 30 us; run lengths set from a
       timed 10-carrier run, then cut (output 50 carriers with the filter inductors started at the load
       current, start-up 80 us with its settling test, isolation 12.4 us) and simulator options chosen
       by what each figure tolerates.
     - CPU time of every bench in the README. CI run of 23 December: 50 minutes on 8 cores; tone,
       isolation, startup, output and pvdd_drop still exceed 10 minutes of one core with eight runs at
       once; listed in signoff/pending.
   * - R4
     - At enable the S4 well junction clamps CFN near -0.75 V and carries amperes outside the soft segment.
     - high
     - Soft segments on S1 and S3; S2 and S4 full size from the first carrier.
     - startup bench cfn_margin_v (recorded; see the README).
   * - R5
     - PVDD up with DVDD at 0 V leaves the pump switch gates undefined, about 3 A through S1 and S3.
     - high
     - Gate-sense interlock after the shifters and a DVDD-presence hold in the PVDD domain.
     - sequence bench, DVDD 20 us late with the latches preset three ways. At tt (signoff sim) the
       PVDD source carries at most 0.045 mA in the 20 us without DVDD on any of the three boards, so the
       hold works. After DVDD arrives it peaks at 838 mA, because the recorded logic counts its soft
       carriers from 0 us as if DVDD were up and meets the discharged rail at 1/4 size; the logic's own
       reset until DVDD is up is not modelled yet. Not part of sign-off; listed in signoff/pending.
   * - R6
     - Holding phi1 while disabled meets a discharged flying capacitor at about 3 A; the first full phi1
       still draws 0.75 to 1 A.
     - medium
     - All switches off with en low; S1 and S3 step through 1/16 and 1/4 before full size.
     - startup bench peak_ma at every corner (recorded; see the README).
   * - R7
     - Disable with both output NMOS on shares the hold capacitor with the filters, over 1 V at the earpiece.
     - medium
     - off turns both output devices off at a carrier boundary; clip has its own clear.
     - startup bench click_v after en goes low (recorded); the Icarus logic bench checks clip and
       clip_clear (met, 315 checks).
   * - R8
     - A fully-on nfet_g5v0d10v5 has negative thermal noise in the kit, so .noise reads low or NaN.
     - medium
     - .noise on the filter and earpiece alone plus 4kTR of the characterised on-resistances.
     - Model bench (not built yet).
   * - R9
     - Pump gate charge at tick 32 dips the channel rails about 0.45 V and moves a channel edge about 1 ns.
     - medium
     - Own PVDDP, GNDP and VNEGP pads and decoupling; rails meet only at the board capacitors.
     - isolation row: 0.532 ns at ss_hot in the CI run of 23 December, unmet and listed; the worst
       edge there moves with the stepped channel's load current rather than the pump edges.
   * - R10
     - The isolation bench stepped only the benign direction.
     - medium
     - Both directions, each against a paired run without the step.
     - isolation row: both directions are printed (shift_ns_idle_l, shift_ns_idle_r).
   * - R11
     - Shared pins and body-diode conduction cost about 30 mV more than the output budget held.
     - medium
     - Budget carries these terms; GND and PVDD double bonded; the model conducts through the body diodes.
     - output rows at every corner (met); model_agreement (not built yet).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - C1
     - DVDD up and en high with PVDD at 0 V lets the soft count run out, so the pump starts at full size
       into a discharged rail when PVDD arrives; a PVDD dropout does the same.
     - high
     - hd_pdet, a PVDD-present detector in the DVDD domain (trip near 1.0 V with about 70 mV of
       hysteresis); hd_pwm takes a PVDD seen missing since the last sample as en low, so the pump and the
       channels stop and the soft count starts again from 1/16.
     - The case held: the pvdd_late run at tt with the logic recorded as if PVDD were present (no
       detector) peaked at 1225 mA at the source and took CFN to -0.289 V. With the fix: RTL bench
       (glitch, absence, return); own rows pvdd_late_inrush, pvdd_late_cfn_margin, pvdd_drop_inrush and
       pvdd_drop_cfn_margin at tt in CI, each deck checking that the real detector switches in the
       sample window that its recorded logic assumed. At tt 407 and 196 mA, CFN margin -0.179 and
       -0.176 V; the other corners are in the README.
   * - C2
     - The start-up run ended at 160 us and took its final value there, so any slow rise passed.
     - high
     - The startup bench takes the final value as the mean of its last 10 us before disable (70 to
       80 us) and fails the run unless that mean lies within 0.5% of the mean of the 10 us before it, or
       unless 90% of it is reached. A single-pole rail whose true 90% time is 150 us moves 7.7% there.
     - startup row.
   * - C3
     - With an offset of 8, codes (24, 24) put the left falling edge on the right idle edge at tick 56.
     - medium
     - offset widened to five bits with 16 as the bench value; pump clock edges moved to ticks 8 and 40.
     - Logic bench edge checks; isolation steps to 48 and 16 ticks not built yet.
   * - C4
     - A start-up bench fed with hand-made soft signals hides a soft count in the logic that differs.
     - medium
     - The startup bench runs hd_pwm itself from reset and enable; the soft coding and counts are stated
       in the datasheet.
     - startup row.
