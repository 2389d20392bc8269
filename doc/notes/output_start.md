# Output figures moved with the run length: the filter started with no current

## What failed

Cut from 60 us to 50 carriers (32.55 us) to save CPU, the output run at tt gave pos_v 1.502 V against
1.467 V from the 60 us run, the two channels differed by 25 mV, and the stored-energy term of the
efficiency was -36 mW against a load of 145 mW.

## Cause

Without uic the operating point sets the inductor currents, and the deck set only capacitor voltages.
With the recorded logic starting in its reset carrier (both output devices off), the operating point left
the 22 uH filter inductors with no current while the earpieces drew 46 mA from the filter capacitors. That
error rings the filter at 34 kHz with a Q near 7 (time constant near 64 us) by about 46 mA x 4.7 ohm =
0.2 V, so the 60 us figures carried part of it too. Starting the record at the first carrier boundary
(667 ns) made the operating point put the whole stage current into the inductor (2.38 V), and the right
channel, which starts its first whole carrier 16 ticks after the left, still kicked its filter by about
24 mA while its stage held the output low.

## Fix

The output record starts at 1320 ns of the logic, after the first whole carrier of both channels, so each
stage switches from the first step. The deck holds the chip's output node by .ic above the load by the load
current across the pin and the DCR (0.3 ohm), so that the operating point gives each filter inductor the
earpiece current. At tt the two channels then agree within 1 mV (1.4631 and 1.4637 V), and the stored
energy changes by -0.19 mW over the last 20 carriers (signoff sim of the output bench at tt).
