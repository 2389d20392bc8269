charge pump output resistance at 66 mA for the behavioural model
.include pump_board.spice

.control
set num_threads=1
save v(vneg_b) i(vload) v(xpsupply.src)
* Carriers 12 to 18 of the loaded pump, against the regulator's setting
let from = 20n + 12*651.04n
let to = 20n + 18*651.04n
tran 0.1n 11.75u 0 0.5n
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
