hd_pdet trip points, hysteresis, delay and current
.include ../cells/hd_pdet.spice

* SUPPLIES
Vdvdd dvdd 0 {dvdd}
* PVDD rises over 20 us to the corner's PVDD, holds, falls over 20 us, then steps up fast.
Vpvdd pvdd 0 pwl(0 0 20u {vdd} 25u {vdd} 45u 0 50u 0 50.01u {vdd} 55u {vdd})

* DUT
Xdut pvdd dvdd 0 ok hd_pdet
* The logic input that it drives
Xload ok 0 0 dvdd dvdd okbuf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(pvdd) v(ok) v(dvdd) i(vdvdd)
tran 2n 55u
let half = v(dvdd)[0]/2
meas tran t_up when v(ok)=$&half rise=1
meas tran t_down when v(ok)=$&half fall=1
meas tran t_step when v(ok)=$&half rise=2
meas tran trip_up_v find v(pvdd) at=$&t_up
meas tran trip_down_v find v(pvdd) at=$&t_down
let hysteresis_v = trip_up_v - trip_down_v
let delay_ns = (t_step - 50u)*1e9
* DVDD current with PVDD present and settled, and with PVDD missing
meas tran i_on avg i(vdvdd) from=22u to=25u
meas tran i_off avg i(vdvdd) from=47u to=50u
let idvdd_on_ua = -i_on*1e6
let idvdd_off_ua = -i_off*1e6
meas tran ok_low_max max v(ok) from=46u to=50u
echo "trip_up_v = $&trip_up_v"
echo "trip_down_v = $&trip_down_v"
echo "hysteresis_v = $&hysteresis_v"
echo "delay_ns = $&delay_ns"
echo "idvdd_on_ua = $&idvdd_on_ua"
echo "idvdd_off_ua = $&idvdd_off_ua"
echo "ok_low_max_v = $&ok_low_max"
.endc
.end
