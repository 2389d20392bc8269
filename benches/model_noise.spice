output-network noise of the filter and earpiece behind the switch's on-resistance, for the behavioural model
.include board.spice

* NETWORK
* The switch node is held at AC ground through the characterised on-resistance, so its 4kTR is the
* switch's noise: the kit's fully-on output devices give negative thermal noise in .noise. The earpiece's
* own 32 ohm is left in, which reads slightly high.
.param switch_ohm=0.5
Vsw drive 0 dc 0 ac 1
Rsw drive sw {switch_ohm}
Xpin sw sw_b board_pin
Xfilter sw_b load 0 board_filter
Xear load 0 board_earpiece

.control
set num_threads=1
noise v(load) vsw dec 40 10 100k
rusage time
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
print onoise_total
.endc
.end
