# Isolation missed at ss_hot once the step moved

## What failed

To save CPU, the isolation step was moved from carrier 12 to carrier 7 and the run cut from 15.6 to
12.4 us, still 7.2 us after the step. In the CI run of 23 December the row then read 0.532 ns at ss_hot
against 0.5 ns (0.449 ns in the CI run of 22 December with the step at carrier 12); tt 0.131, ss_cold
0.241 and ff_cold 0.219 ns.

## Cause, as far as read from the ss_hot records

The edge files of that run (read with benches/measure.py) put the worst movement on the idle right
channel's rising edge at left tick 32, far from the stepped left channel's edges at ticks 3 and 62, and it
grows carrier by carrier after the step: 0.467, 0.514 and 0.532 ns at 10.8, 11.4 and 12.1 us. It is no edge
collision. At idle that edge happens in the dead time, carried by the inductor current, so its timing
follows the rails, and the rails follow the stepped channel's current as it builds up through the filter.
The step response of the filter (34 kHz, Q near 7) overshoots near half its period, about 15 us after the
step, so a run ending 7.2 us after it does not see the worst; the 22 December figure came from the same
kind of window and is no more complete.

## Fix

Not made yet. The row is unmet and listed. The measurement was kept as it is, and not moved back to the
step timing that passed. A fix needs the rails stiffer against the load current (pump output resistance,
the channel's share of the VNEG and PVDD pins) or an edge less tied to the rail during the dead time, and
the bench needs a window that reaches the filter's overshoot.
