.subckt hd_pdet pvdd dvdd gnd ok
* PVDD-present detector. ok (DVDD logic) is high once PVDD is up, so that hd_pwm holds the pump and the
* channels off, and restarts the soft count, while PVDD is missing (design review case C1).

* PVDD SENSE
* A high-voltage NMOS with PVDD on its gate pulls the sense node down against a starved pull-up from DVDD.
* It trips where the NMOS carries the pull-up current. The release must wait until the output PMOS passes
* 1 uA/um with its gate at ground, 1.16 V at ss_cold. At 1.10 V neither output gate reached its threshold,
* the pump did not start, and it started at full size once PVDD rose (design review finding R23). The sense
* runs near weak inversion, so the trip moves only about 0.1 V for each halving of W/L. W/L = 1/7 puts it
* near 1.20 V at ss_cold and at most 1.32 V at any corner, well under the lowest PVDD (1.65 V).
XNs sense pvdd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 l=7 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* About 1 uA from DVDD: 0.42/10 is the weakest short device that stays in one row.
XPu sense gnd dvdd dvdd sky130_fd_pr__pfet_01v8 l=10 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* HYSTERESIS
* Once ok is high a second sense device joins, so PVDD must fall further before ok drops: a slow ramp or
* the ripple on PVDD cannot make ok chatter near the trip. Half the sense width gives 75 to 112 mV, and
* keeps the falling trip above 1.10 V at ss_cold.
XNh sense pvdd hyst gnd sky130_fd_pr__nfet_g5v0d10v5 l=7 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNhs hyst ok gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT
* ok is the inverse of the sense node; the inverter is skewed low (weak PMOS) so that the sense node,
* which falls slowly, must come well down before ok goes high.
XPo ok sense dvdd dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNo ok sense gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Route to the logic at the edge of the IP, about 0.3 mm of metal.
Cwire_ok ok gnd 30f
.ends
