# Planted fault: S4 a decade too narrow

The second circuit fault (tests/circuit/faults/s4_width.patch) drops a zero from the width and finger count of the pump switch S4 in cells/hd_pump.spice, 2.88 mm in 144 fingers in place of 28.8 mm in 1440. The gate driver and the interlock are left as they are, so the pump still runs, and only the resistance of phase 2 grows, from about 0.09 ohm to 0.9 ohm at ss_hot.

The model reads this as its pump output resistance, which the model bench characterises with benches/model_pump.spice at 66 mA. The fault is aimed at the own row model_pump_rout, the architecture's budget of 1.8 ohm at ss_cold and ss_hot.

| Figure | ss_cold clean | ss_cold fault | ss_hot clean | ss_hot fault |
| --- | --- | --- | --- | --- |
| model.pump_rout_ohm (at most 1.8) | 1.425 | **2.510** | 1.653 | **3.019** |
| model.model_neg_v, V | 1.246 | 1.185 | 1.223 | 1.150 |
| model.dr_db | 114.85 | 114.86 | 114.89 | 114.90 |

The figures are from the CI run of commit 55e5892, which caught the fault (faults: 3 of 3 items passed). The fault leaves the dynamic range where it was, since the pump's resistance moves the output's full scale and not its noise.

The first CI run with this fault did not catch it. The output deck in the model bench starts from the settled table of the clean circuit, and with the weaker pump its outputs drifted 41 to 47 mV across the window, so the deck stopped, the bench exited with an error and signoff counted no figure at all. The bench now treats that drift as a transistor output that it cannot measure: it prints the characterisation and dr_db and leaves out transistor_pos_v, transistor_neg_v and agree_pct, so model_agreement fails for want of a figure and model_pump_rout fails on its value.

The row model_pump_rout now reads the pump deck from a bench of its own (pump_rout in signoff/headdrive.toml, the same benches/model_pump.spice that the model bench runs for its settings), so the fault reruns about 110 s of one core at each slow corner instead of two whole model benches. On a copy with the patch applied, `signoff sim` of pump_rout at ss_cold gave 2.510 ohm against 1.425 ohm clean (24 December).
