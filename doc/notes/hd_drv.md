# hd_drv design notes

## NMOS gate fall over 2 ns

The first cut drove ng down through a 30 um NMOS. benches/drv.spice at tt gave a 2.03 ns fall (10% to 90%) on ng, over the 2 ns budget. We widened the final pull-down to 50 um and its driving PMOS from 30 um to 40 um. The fall became 1.16 ns at tt and 1.50 ns at ss_hot. The wider pull-down also holds ng harder against the switch node kick.

## Dead time over 2 ns at ss_hot

With the NMOS gate sense built from a 2 um NMOS and a 0.42/1 PMOS, benches/deadtime.spice at ss_hot gave max_ns = 2.04 against the 2 ns budget. The long edge was the NMOS-off to PMOS-on interval. The weak sense PMOS took too long to report the NMOS gate as off. Shortening it to 0.42/0.5 brought benches/deadtime.spice at ss_hot to 1.58 to 1.65 ns. At ff_cold the shortest interval is 0.86 ns, still above the 0.7 ns budget.

## Gate kick broke the edge search

In benches/drv.spice the 90% crossing of pg was first searched by crossing count. The switch node swings during the dead time and pulls pg below 90% through the PMOS gate-drain capacitance, which added crossings and gave a negative rise time. Every edge is now searched from its own input edge. The bench prints the kick as ng_kick_v and pg_kick_v. At tt these are 0.39 V and 0.64 V of drive, against thresholds of 0.77 V and 1.00 V.
