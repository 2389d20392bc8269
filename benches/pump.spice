charge pump output resistance and idle power
.include pump_board.spice

.control
set num_threads=1
save v(vneg_b) v(pvdd_b) v(dvdd_b) i(vipvdd) i(vidvdd) i(vload) v(xpsupply.src) v(xhold.m2) v(cfn) v(vnegp)
let t0 = 20n + 12*651.04n
let t1 = 20n + 18*651.04n
let te = 20n + 8*651.04n
let ti0 = 20n + 6*651.04n
let ti1 = 20n + 14*651.04n

* LOADED
tran 0.1n 11.75u 0 0.5n
meas tran vneg_load avg v(vneg_b) from=$&t0 to=$&t1
let iload_vec = abs(i(vload))
meas tran iload_avg avg iload_vec from=$&t0 to=$&t1
meas tran vneg_early avg v(vneg_b) from=$&te to=$&t0
let margin = v(cfn) - v(vnegp)
meas tran margin_min min margin from=$&t0 to=$&t1
let vdd_set = v(xpsupply.src)[0]
if iload_avg > 1m
  let rout = (vdd_set - abs(vneg_load))/iload_avg
  let vneg_mag = abs(vneg_load)
  let drift = abs(vneg_load - vneg_early)*1000
  echo "rout_ohm = $&rout"
  echo "vneg_v = $&vneg_mag"
  let ima = iload_avg*1000
  echo "iload_ma = $&ima"
  echo "vneg_drift_mv = $&drift"
  echo "cfn_margin_v = $&margin_min"
end

* IDLE
alterparam loaded=0
reset
tran 0.1n 9.15u 0 0.5n
let ppump = v(pvdd_b)*i(vipvdd)
let pcore = v(dvdd_b)*i(vidvdd)
meas tran ep integ ppump from=$&ti0 to=$&ti1
meas tran ec integ pcore from=$&ti0 to=$&ti1
meas tran vh0 find v(xhold.m2) at=$&ti0
meas tran vh1 find v(xhold.m2) at=$&ti1
let ehold = 0.5*2.2u*(vh1*vh1 - vh0*vh0)
let pmw = (ep + ec - ehold)/(ti1 - ti0)*1000
let pcoremw = ec/(ti1 - ti0)*1000
let holdmw = ehold/(ti1 - ti0)*1000
echo "idle_mw = $&pmw"
echo "idle_core_mw = $&pcoremw"
echo "idle_hold_correction_mw = $&holdmw"
.endc
.end
