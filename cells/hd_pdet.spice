.subckt hd_pdet pvdd dvdd gnd ok
* PVDD-present detector. ok (DVDD logic) is high once PVDD is up, so that hd_pwm holds the pump and the
* channels off, and restarts the soft count, while PVDD is missing (design review case C1).

* PVDD SENSE
* A high-voltage NMOS with PVDD on its gate pulls the sense node down against a starved pull-up from DVDD.
* Trip where the NMOS carries the pull-up current: about its threshold plus sqrt(2 I / beta) of overdrive,
* with I near 1 uA and beta near 50 uA/V^2 x W/L, so W/L = 1/2 puts the trip about 0.2 V above threshold,
* near 1.0 V at tt, well under the lowest PVDD (1.65 V) at every corner.
XNs sense pvdd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* About 1 uA from DVDD: 0.42/10 is the weakest short device that stays in one row.
XPu sense gnd dvdd dvdd sky130_fd_pr__pfet_01v8 l=10 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* HYSTERESIS
* Once ok is high a second sense device joins, so PVDD must fall further before ok drops: a slow ramp or
* the ripple on PVDD cannot make ok chatter near the trip.
XNh sense pvdd hyst gnd sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNhs hyst ok gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT
* ok is the inverse of the sense node; the inverter is skewed low (weak PMOS) so that the sense node,
* which falls slowly, must come well down before ok goes high.
XPo ok sense dvdd dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNo ok sense gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Route to the logic at the edge of the IP, about 0.3 mm of metal.
Cwire_ok ok gnd 30f
.ends
