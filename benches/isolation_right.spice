isolation board: the right channel steps from 32 to 59 ticks while the left idles
.include board.spice
.include top_board.spice
.include settled.spice
.include ../build/stim/isolation.spice
Xb pl1 pr1 ol1 or1 ck1 s0_1 s1_1 en_in top_board vp={vdd} vd={dvdd} vn={idle_hold}
.include isolation_board.spice
.end
