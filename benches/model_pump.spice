charge pump output resistance at 66 mA for the behavioural model
.include pump_board.spice

.control
set num_threads=1
save v(vneg_b) i(vload) v(xpsupply.src)
* Carriers 12 to 18 of the loaded pump, against the regulator's setting
let from = 20n + 12*651.04n
let to = 20n + 18*651.04n
* Looser tolerances and bypass, with the default time-step control: at ss_hot they gave 1.6523 against
* 1.6534 ohm and 48 against 92 s of analysis (signoff sim of pump_rout, 25 December).
option reltol=3e-3
option bypass=1 abstol=1e-9 vntol=1e-4 chgtol=1e-13
tran 0.1n 11.75u 0 0.5n
rusage time
meas tran vneg_load avg v(vneg_b) from=$&from to=$&to
let load_current = abs(i(vload))
meas tran iload_avg avg load_current from=$&from to=$&to
if iload_avg < 10m
  echo "model_pump: the load draws less than 10 mA"
  quit 1
end
let regulator = v(xpsupply.src)[0]
let rout_ohm = (regulator - abs(vneg_load))/iload_avg
let iload_ma = 1e3*iload_avg
echo "rout_ohm = $&rout_ohm"
echo "rout_current_ma = $&iload_ma"
.endc
.end
