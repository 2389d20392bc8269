isolation board: both channels idle at 32 ticks, the reference of the other two
.include board.spice
.include top_board.spice
.include settled.spice
.include ../build/stim/isolation.spice
Xb pl2 pr2 ol2 or2 ck2 s0_2 s1_2 en_in top_board vp={vdd} vd={dvdd} vn={idle_hold}
.include isolation_board.spice
.end
