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
       model bench prints the pump's output resistance at every corner, 1.23 to 1.65 ohm, and holds
       it to 1.8 ohm at ss_cold and ss_hot (own row model_pump_rout, met).
   * - R2
     - Pin loops of 0.32 ohm made a 1.5 ohm pump need 7 to 9 mW of gate drive, so idle reached 9.6 to
       11.8 mW.
     - high
     - Pump at 1.8 ohm at ss_hot and ss_cold, output devices at 1.0 ohm, S3 driven GND to PVDD.
     - idle_power at tt: 7.28 mW (met; the earlier 6.44 mW read low by the hold capacitor's returned
       energy, doc/notes/idle_stored_energy.md); output rows at every corner.
   * - R3
     - About 1500 steps a carrier made 15-minute runs and 240 core-minutes of CI.
     - high
     - DC points run from initial conditions, the tone one period after 30 us; run lengths set from a
       timed 10-carrier run, then cut (output 50 carriers with the filter inductors started at the load
       current, start-up 80 us with its settling test, isolation 12.4 us) and simulator options chosen
       by what each figure tolerates.
     - CPU time of every bench in the README; superseded by R12 and R17.
   * - R4
     - At enable the S4 well junction clamps CFN near -0.75 V and carries amperes outside the soft segment.
     - high
     - Soft segments on S1 and S3; S2 and S4 full size from the first carrier.
     - startup bench cfn_margin_v (recorded; see the README).
   * - R5
     - PVDD up with DVDD at 0 V leaves the pump switch gates undefined, about 3 A through S1 and S3.
     - high
     - Gate-sense interlock after the shifters and a DVDD-presence hold in the PVDD domain.
     - sequence bench (own rows, R16), DVDD 5 us late with the latches preset three ways, and the hold
       bench (own row sequence_hold_margin at every corner). `make sequence-corners` at ced0f76 missed
       at ff_cold (899 mA, CFN -0.868 V): the hold let go at 1.01 V of DVDD, before the shifters had
       left their preset states at 1.11 V. The hold is now a handicapped copy of the shifter's latch
       fight with hysteresis (doc/notes/pump_hold_trip.md); it lets go 0.15 to 0.37 V of DVDD after the
       last shifter flips at every crossing, and the sequence bench gives 149 to 260 mA and -0.16 to
       -0.19 V at the four corners (figures in the README).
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
     - Model bench: network_noise_estimate_nv is finite at every corner, 12.8 to 15.2 nV A-weighted.
   * - R9
     - Pump gate charge at tick 32 dips the channel rails about 0.45 V and moves a channel edge about 1 ns.
     - medium
     - Own PVDDP, GNDP and VNEGP pads and decoupling; rails meet only at the board capacitors.
     - isolation row at every corner, met from settled boards (R15); the worst edge moves with the
       stepped channel's load current rather than with the pump edges.
   * - R10
     - The isolation bench stepped only the benign direction.
     - medium
     - Both directions; each idle channel against the same channel of a board without the step
       (benches/isolation.py).
     - isolation row: both directions are printed (shift_ns_idle_l, shift_ns_idle_r), with the
       still board's own drift (still_drift_ns_l, still_drift_ns_r).
   * - R11
     - Shared pins and body-diode conduction cost about 30 mV more than the output budget held.
     - medium
     - Budget carries these terms; GND and PVDD double bonded; the model conducts through the body diodes.
     - output rows at every corner (met); model_agreement 0.10 to 0.62% at the four corners (met).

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
     - Logic bench edge checks; own rows isolation_48 and isolation_16 at tt and ss_hot, unmet and
       listed (0.391 and 0.624 ns, 0.738 and 1.315 ns on the extracted channel).
   * - C4
     - A start-up bench fed with hand-made soft signals hides a soft count in the logic that differs.
     - medium
     - The startup bench runs hd_pwm itself from reset and enable; the soft coding and counts are stated
       in the datasheet.
     - startup row.

Review of the first whole circuit
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R12
     - One board cost 16.5 s of analysis a simulated microsecond with the default time-step control, and
       CI took 365 core-minutes with runs of 10 to 24 minutes.
     - high
     - 240 core-minutes for CI and 10 minutes a run; each short bench starts from the settled state of
       its board (benches/settled.spice, made by `make settle`); fewer boards and shorter runs; options
       by what each figure tolerates, checked against the deck they replace.
     - CPU column of the README, summed from the CI run; doc/notes/simulator_options.md and
       doc/notes/settled_start.md.
   * - R13
     - Magic gives one device a finger, so the extracted channel would hold about 1,300 instances.
     - high
     - layout/merge_fingers.py merges the parallel fingers of Magic's netlist, which signoff takes as the
       cell's extracted view.
     - 1364 devices in, 86 out, every capacitor kept (8826 fF); lvs and pex of signoff/hd_chan.toml pass
       on the merged netlist; the settle bench took 512 s at tt against 406 s on the schematic.
   * - R14
     - An NMOS at VNEG in ordinary p-well shorts VNEG to the substrate.
     - high
     - Every NMOS at vneg in one p-well isolated by deep n-well, tied to pvdd through an n-well ring.
     - lvs of hd_chan in signoff/hd_chan.toml: 86 devices and 7 ports match.
   * - R15
     - The isolation run ended 7.2 us after the step, before the worst edge.
     - medium
     - The window runs 40 us past the step, through the stepped channel's first current peak and its
       swing back; the boards start settled (doc/notes/isolation_ss_hot.md,
       doc/notes/isolation_window.md).
     - isolation row at every corner on the extracted channel; figures and run in the README.
   * - R16
     - The recorded logic counted its soft start while DVDD was missing, 838 mA after DVDD arrived.
     - medium
     - The recorder holds the logic in reset until DVDD is up (10.5 us), as the codec's power-on reset
       does.
     - Own rows sequence_hold, sequence_inrush and sequence_cfn_margin at tt in CI: 1.58 uA, 200 mA
       and -0.164 V on the extracted channel (CI of af3bcda); the other corners by make
       sequence-corners, all met after the hold fix of R5.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R17
     - The shortest runs allowed by the bench definitions came to about 300 core-minutes, and a start-up
       run sized for a 95 us t90 took 12 to 29 minutes.
     - high
     - t90 stated as about 32 us; each deck states its options and the reference behind them. The
       startup run was cut to 56 us with its settling test over 40 to 50 us, which failed at ss_hot and
       ff_cold (1.2% drift, the enable click still ringing in the filters), so it runs 86 us with the
       test over 60 to 80 us.
     - startup row: 31.8 us at tt and 34.1 us at worst (ss_hot), extracted channel, CI of af3bcda;
       CPU of each bench in the README.
   * - R18
     - The dead time was taken at 32 ticks, where no body diode conducts.
     - high
     - The deadtime deck is one hd_top board from the settled split state, left channel at 59 ticks and
       right at 5, four carriers; the worst edge of either channel is the figure.
     - dead_time_min and dead_time_max at every corner and over 20 mismatch samples, and
       channel_dead_time_min in signoff/hd_chan.toml: 1.34 and 1.53 ns at tt, 1.10 ns least at ff_cold
       (extracted, CI of af3bcda). The idle figure stays recorded from benches/deadtime_idle.spice.
   * - R19
     - The plan guarded only half of the unsafe switch orders of the pump.
     - medium
     - The plan's words now match the interlock as built.
     - benches/pump_overlap.spice with phi1 and phi2 overlapping 5 ns at both edges: peak PVDDP and VNEGP
       currents 381 and 333 mA at ff_cold against 387 and 324 mA without overlap; no pair of switches
       ever has both gates beyond 0.29 V (doc/notes/pump_overlap.md).
   * - R20
     - One recorded pvdd_ok may miss the detector's window at another corner.
     - medium
     - Each PVDD-order bench runs at every corner, at tt in CI and at the others by make pvdd-corners;
       each deck fails its run when the detector leaves the recorded window.
     - pvdd_late and pvdd_drop rows at tt in CI (409 and 194 mA, -0.188 and -0.171 V, extracted, CI of
       af3bcda); the other corners, all met, in the README.
   * - R21
     - CFN may fall more than 0.3 V below VNEG at the end of phase 2 with both channels at 5 ticks.
     - medium
     - The output bench reports cfn_margin_v on its 5-tick board, held by the own row output_cfn_margin.
     - output_cfn_margin at every corner: -0.142 V at tt and -0.163 V at worst (ss_cold), extracted,
       CI of af3bcda; no mend was needed.

Review of the built design
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R22
     - On the deadtime deck at ff_cold a soft edge overshot PVDD by 1.4 V during its dead time and put
       5.18 V on the output NMOS gate, against its 5.0 V rating; no bench measured device voltages.
     - high
     - benches/device_volts.spice on the deadtime and output decks, with own rows at every corner. The
       gate senses of hd_drv were skewed 3:1 in place of 10:1, so the incoming device meets the node as
       it arrives; the channel was redrawn (doc/notes/device_voltages.md).
     - deadtime_stage_gate, deadtime_stage_drain, output_stage_gate, output_stage_drain,
       output_pump_gate and output_pump_drain at every corner; figures and runs in the README. The
       hard edge's body-diode conduction stays the worst case, about 4.9 V at ff_cold.
   * - R23
     - hd_pdet released at 0.90 to 1.06 V of PVDD, below the 1.16 V that the output PMOS needs at
       ss_cold, and no bench ran the circuit between 1.0 and 1.65 V of PVDD.
     - medium
     - The low_pvdd bench holds PVDD at 1.10 V and then 1.30 V. At 1.10 V with the old detector no gate
       edge was whole and the pump drew 517 mA at 1.30 V, so the detector now trips at 1.15 to 1.31 V
       (doc/notes/low_pvdd.md), and pvdd_late and pvdd_drop ramp PVDD 0.3 us earlier to stay in their
       sample windows.
     - low_pvdd rows at ss_cold: 320 mA, -0.192 V, 2.80 ns, all met (24 December, before CI); the
       pump's stall at 1.30 V and ss_cold is listed in signoff/pending.
   * - R26
     - The modulator's out-of-band peak was one periodogram's highest bin (-58.5 dB), a draw about 10 dB
       above the noise mean, and three wrong changes to its function passed the tests.
     - medium
     - The figure is the highest out-of-band bin of the mean of 16 Hann periodograms of 65536 codes, one
       periodogram's highest bin recorded beside it; known-answer tests (white noise, planted spurs,
       wrong band, mean in place of peak, single periodogram, wrong reference, no window).
     - tests/test_modulator.py: -64.68 dB at 984 Hz and -64.48 dB at 6047 Hz against -60 dB (one
       periodogram -57.9 and -57.2 dB); the row left signoff/pending.
   * - R27
     - Driver rows of the drawn channel were tapped on one side only, ndrv4p's n-well faced the output
       NMOS across 0.41 um, pdrv4n's pocket was tapped 10.4 um away and the deep n-well ring was tied on
       one side only.
     - medium
     - Rings or strips on every well, a vneg strip in the pdrv4n pocket, the deep n-well ring strapped in
       met2 to met4 all round, a gnd ring round the deep n-well.
     - drc and lvs of hd_chan pass on the redrawn cell (24,281 um2); the tap table in
       doc/notes/hd_chan_layout.md gives the longest diffusion-to-tap distance of every well (10.4 um at
       most, 5.8 um in the power arrays); the layout fault still fails lvs.
   * - R29
     - The channels switched at their codes from enable while VNEG rose, a step of about 1 V on the
       earpieces.
     - high
     - The mute ramp in hd_pwm: with ramp high the channels wait 80 carriers, then each starts at its
       own carrier boundary with one mid-code carrier, half-way through its low phase; each channel has
       its own off (doc/notes/mute_ramp.md).
     - ramp bench: ready 52.25 us, click on enable 1.81 to 2.54 mV over the corners against 1 mV,
       unmet and listed after three recorded attempts, the third a fade of the switching over 1024
       carriers that gave 1.32 mV at tt (make ramp-fade, outside CI); the click is the channels'
       mid-code DC offset, 1.1 to 1.4 mV of it the pump's droop. The logic bench checks the sequence, and the fault ramp_early_release fails it.
   * - R33
     - A ramp bench of about 125 us at four corners did not fit the CPU left.
     - high
     - The enable bench runs at tt in CI (170 us of one board, mostly with the channels off), the
       disable bench with its reference board at every corner by make ramp-corners, and the isolation
       steps to 48 and 16 ticks at tt only in CI.
     - CPU of each run in the README, summed: the CI run of a5b81d2 took 29.5 minutes and 188.6
       core-minutes, its longest run 452 s.
   * - R34
     - Idle edges moved most 20 to 40 us after the step, past the 15 us window (0.52 ns at ss_hot,
       outside the project).
     - medium
     - Three boards, 40 us past the step, against the unstepped one.
     - isolation row, every corner.
   * - R35
     - The isolation figure is one step on the merged netlist, fast at ss; other landings and drivers
       came nearer 0.5 ns.
     - low
     - Documents call it one case.
     - Footnote (e); listed as isolation_figure_spread.

Review of the model and the rail plan
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R24
     - The dynamic range read 114.8 to 114.9 dB whatever the circuit did: the model held no clock
       jitter and no timing that moved with the other channel or the rail.
     - high
     - Every PWM edge moves by a Gaussian draw of the master-clock jitter (10 ps rms, the datasheet's
       input condition, fixed seed). The switch node carries its characterised capacitance (9.3 to
       9.8 pF), so each soft edge swings with the channel's own current, which the other channel's code
       and VNEG move. The rail was already the pump's resistance, the hold capacitor, the regulator and
       the pins.
     - dr_db 99.9 dB at every corner; records at tt: 114.8, 99.9, 90.5 and 80.1 dB at 0, 10, 30 and
       100 ps, 90 dB at 31.7 ps. The gate drivers' delay change with the rails is not modelled and the
       model's isolation shift is not compared with the benches (listed).
   * - R25
     - agree_pct moved from 0.24% to 0.93% with every delay at 0, so it could not see timing.
     - medium
     - benches/model_steps.spice runs the DC steps across pair sums 23 to 25 and 39 to 41 on
       transistors from the model's own DC states, in the model bench at every corner.
     - model_step_agreement 0.48, 0.60, 0.74 and 0.31% against 10%, met. Timing makes only about 1 mV of
       each 98 to 118 mV step, so a model without timing meets it too (1.18% at tt); the printed share
       that timing makes differs by 39 to 41%, listed as model_step_timing.
   * - R28
     - A 0 dBFS tone in one channel appeared at -38.9 dB in the other and THD was -36.7 dB, and no bench
       computed either.
     - high
     - Measured and reported: crosstalk_db, thd_n_db and psrr_db from the model at every corner, with
       the mechanism in the datasheet.
     - Stretch rows model_crosstalk (-37.7 to -39.9 dB against -70) and model_thd_n (-34.1 to -36.5 dB
       against -60), unmet and listed; psrr_db -39.4 to -41.8 dB; records of THD+N with the rail's share
       and of crosstalk from 100 Hz to 20 kHz in doc/model_records.md.
   * - R30
     - A throttled pump can only pull VNEG down, and in an averaged model the loop made crosstalk worse.
     - critical
     - No one-sided regulation is built.
     - The architecture's Rail coupling section; no transistor design, and the cure is a design study
       not started.
   * - R31
     - Near idle S3 would sit in weak inversion behind a driver that cannot reach it.
     - high
     - A current-mode actuator, if throttling is used at all.
     - The design study, not started.
   * - R32
     - S3's gain spreads 15.6 times over load and corner, so no fixed crossover holds.
     - high
     - An actuator of constant gain, with its crossover shown at every corner.
     - The design study, not started.
