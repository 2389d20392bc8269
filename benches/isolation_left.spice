isolation board: the left channel steps from 32 to 59 ticks while the right idles
.include board.spice
.include top_board.spice
.include settled.spice
.include ../build/stim/isolation.spice
Xb pl0 pr0 ol0 or0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn={idle_hold}
.include isolation_board.spice
.end
