isolation between channels, each stepping 32 to 48 ticks from the settled idle state
.include board.spice
.include top_board.spice
.include settled.spice
.include ../build/stim/isolation_48.spice
.include isolation_boards.spice
.end
