# ikaheaddrive

ikaheaddrive is the stereo, ground-referenced class-D headphone output of a SKY130 mobile audio codec, designed at transistor level. Asymmetric PWM logic turns each pair of 64x sigma-delta codes into the two edges of one 1.536 MHz carrier. Two power channels (level shifter, break-before-make driver, g5v0d10v5 output stage) switch each output between PVDD and a negative rail, and one inverting charge pump on an external flying capacitor makes that rail, so the outputs swing about ground into 32 ohm earpieces.

```
 codes ──► hd_pwm (RTL, DVDD) ──pwm_l, off──► hd_chan L: hd_ls ─► hd_drv ─► hd_stage ─► OUTL ─ 22 uH ─┬─ 32 ohm
 clk 98.304 MHz      │        ──pwm_r, off──► hd_chan R (same)                         OUTR ─ ...      └─ 1 uF
 offset[4:0] ────────┤        ──pump_clk───► hd_nov ─► hd_pump (S1..S4, shifters, interlock, soft segments)
 en ─────────────────┘        ──soft[1:0]──►            CFP ─ 1 uF ─ CFN     VNEGP ─┬─ 2.2 uF ─ GND
                                                                               VNEG ─┘ (channels, joined at the capacitor)
```

## Results

RESULTS_TABLE

Every figure above is from the schematic (kit devices with junction areas, estimated wire loads, lumped board parts); nothing is drawn or extracted yet, and the model is not built yet. Open rows and parts are listed in `signoff/pending`, which CI prints.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help`). It is the project's sign-off and judges the benches against the specification's limits, which the project copies unchanged into `signoff/headdrive.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

Two commands do all of the set-up and work on a fresh machine of this kind (ngspice 45, Icarus Verilog, Verilator and signoff installed, sky130A under `$PDK_ROOT`):

| Command | What it does |
| --- | --- |
| `make typical` | builds the logic images and stimuli, then runs the whole circuit at the typical corner, one bench after the other, and prints every figure |
| `make test` | builds, runs the unit tests and the RTL bench, prints `signoff/pending`, then runs `signoff run signoff/headdrive.toml` |

`.ci/run` installs what it needs and calls `make test`. `make typical CORNER=ss_hot` runs another corner.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | one SPICE subcircuit a block: hd_ls, hd_drv, hd_stage, hd_chan, hd_nov, hd_pump, hd_top |
| rtl/ | hd_pwm, the asymmetric PWM generator |
| benches/ | ngspice decks, the shared board parts, the logic recorder and d_cosim wrapper, and measure.py |
| model/ | the third-order multi-bit modulator |
| tests/ | unit tests, the RTL bench and its planted fault, and the code files in tests/cases/ |
| doc/ | the design review table and the design notes |
| signoff/ | the configuration, the copied limits and the pending list |

The logic runs in the transistor benches as a recorded stimulus. `benches/cosim/build.sh` runs hd_pwm in Icarus with the bench's code file and writes its outputs as PWL sources in `build/stim/`, which the deck replays through kit sc_hd buffers. The same RTL also runs inside ngspice through d_cosim (`benches/cosim_check.spice`). The whole-circuit decks do not use d_cosim, because Icarus cannot step back when ngspice rejects a time step, and the resulting errors void a run (see `doc/notes/cosim_rollback.md`). The logic takes no input from the analog part, so the recording is exact.
