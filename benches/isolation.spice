isolation between channels, each stepping 32 to 59 ticks from the settled idle state
.include board.spice
.include top_board.spice
.include settled.spice
.include ../build/stim/isolation.spice
.include isolation_boards.spice
.end
