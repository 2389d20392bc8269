hd_drv gate edges and dead time into hd_stage
.include ../cells/hd_ls.spice
.include ../cells/hd_drv.spice
.include ../cells/hd_stage.spice
.include ../cells/hd_chan.spice
.include board.spice

* SUPPLIES
Xpvdd pvdd 0 board_supply volts={vdd}
Xdvdd dvdd 0 board_supply volts={dvdd}
Xvneg vneg 0 board_supply volts={-vdd}

* STIMULUS
Vpwm a 0 pulse(0 {dvdd} 20n 0.2n 0.2n 99.8n 200n)
Xbuf a 0 0 dvdd dvdd in sky130_fd_sc_hd__buf_2
Voff b 0 0
Xbufoff b 0 0 dvdd dvdd off sky130_fd_sc_hd__buf_2

* CHANNEL WITHOUT PINS
Xls_in in drv_in drv_inb dvdd pvdd vneg 0 hd_ls
Xls_off off drv_off drv_offb dvdd pvdd vneg 0 hd_ls
Xdrv drv_in drv_off pg ng pvdd vneg hd_drv
Xstage pg ng out pvdd vneg hd_stage
* Wiring of the drawn channel, Magic's totals for these nets (doc/notes/hd_chan_layout.md)
Cwire_pg pg vneg 1.21p
Cwire_ng ng vneg 0.435p
Cwire_out out 0 4.25p
Xfilter out load 0 board_filter
Xload load 0 board_earpiece

* ON-RESISTANCE
* Each device of a second stage is on at 2 PVDD of gate drive with 50 mV across it.
Vron_gp gp 0 {-vdd}
Vron_gn gn 0 {vdd}
Vron_p pvdd_r 0 {vdd}
Vron_n vneg_r 0 {-vdd}
Vron_pout pout 0 {vdd-0.05}
Vron_nout nout 0 {-vdd+0.05}
Xron_p gp vneg_r pout pvdd_r vneg_r hd_stage
Xron_n pvdd_r gn nout pvdd_r vneg_r hd_stage

* SUPPLY HOLD
* Two channels see DVDD swept from zero with in held high and low, and off low.
Vhold hold_dvdd 0 0
Xhold_hi hold_dvdd 0 0 hold_dvdd hold_dvdd hold_in_hi sky130_fd_sc_hd__buf_2
Xhold_lo 0 0 0 hold_dvdd hold_dvdd hold_in_lo sky130_fd_sc_hd__buf_2
Xhold_off 0 0 0 hold_dvdd hold_dvdd hold_off sky130_fd_sc_hd__buf_2
Xchan_hi hold_in_hi hold_off hold_out_hi hold_dvdd pvdd vneg 0 hd_chan
Xchan_lo hold_in_lo hold_off hold_out_lo hold_dvdd pvdd vneg 0 hd_chan
Rhold_hi hold_out_hi 0 1k
Rhold_lo hold_out_lo 0 1k

* THRESHOLD DEVICES
Vth_gn thgn 0 0
Vth_dn thdn 0 {2*vdd}
Xth_n thdn thgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vth_gp thgp 0 0
Vth_dp thdp 0 {-2*vdd}
Xth_p thdp thgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save v(xchan_hi.pg) v(xchan_lo.ng) v(in) v(pg) v(ng) v(pvdd) v(vneg) v(out) i(vth_dn) i(vth_dp) i(vron_pout) i(vron_nout)

.control
set num_threads=1

* THRESHOLDS AT 1 UA/UM
dc vth_gn 0 2 2m
meas dc vth_n when i(vth_dn)=-10u
if vth_n > 0
  set thn = "$&vth_n"
else
  echo "drv: no NMOS threshold"
  quit 1
end
dc vth_gp 0 -2 -2m
meas dc vth_p when i(vth_dp)=10u
if vth_p < 0
  let thp = -vth_p
  set thp = "$&thp"
else
  echo "drv: no PMOS threshold"
  quit 1
end
echo "vth_n_v = $thn"
echo "vth_p_v = $thp"

dc vhold 0 1.8 5m
let hold_p_on = v(pvdd) - v(xchan_hi.pg)
let hold_n_on = v(xchan_lo.ng) - v(vneg)
meas dc hold_p when hold_p_on=$thp rise=1
meas dc hold_n when hold_n_on=$thn rise=1
meas dc hold_p_leak max hold_p_on from=0 to=0.9
meas dc hold_n_leak max hold_n_on from=0 to=0.9
if hold_p > 0 and hold_n > 0
  echo "hold_release_p_v = $&hold_p"
  echo "hold_release_n_v = $&hold_n"
else
  echo "drv: the supply hold never released"
end

op
let ron_p = 0.05/abs(i(vron_pout))
let ron_n = 0.05/abs(i(vron_nout))
echo "ron_p_ohm = $&ron_p"
echo "ron_n_ohm = $&ron_n"

tran 50p 460n
let span = v(pvdd) - v(vneg)
let pg_rel = (v(pg) - v(vneg))/span
let ng_rel = (v(ng) - v(vneg))/span
let ng_on = v(ng) - v(vneg)
let pg_on = v(pvdd) - v(pg)

* GATE EDGES, SECOND PERIOD
* Each edge is searched from its own input edge, because the switch node kicks the gates through Cgd.
meas tran pg_f90 when pg_rel=0.9 fall=1 td=220n
meas tran pg_f10 when pg_rel=0.1 fall=1 td=220n
meas tran pg_r10 when pg_rel=0.1 rise=1 td=320n
meas tran pg_r90 when pg_rel=0.9 rise=1 td=320n
meas tran ng_f90 when ng_rel=0.9 fall=1 td=220n
meas tran ng_f10 when ng_rel=0.1 fall=1 td=220n
meas tran ng_r10 when ng_rel=0.1 rise=1 td=320n
meas tran ng_r90 when ng_rel=0.9 rise=1 td=320n

* DEAD TIME, SECOND PERIOD
* The gate kick is the peak drive of each device while it is held off, from 0.3 ns after its turn-off.
meas tran n_off when ng_on=$thn fall=1 td=220n
meas tran p_on when pg_on=$thp rise=1 td=220n
meas tran p_off when pg_on=$thp fall=1 td=320n
meas tran n_on when ng_on=$thn rise=1 td=320n
meas tran t_in_r when v(in)=0.9 rise=2
meas tran t_in_f when v(in)=0.9 fall=2

if pg_f10 > 0 and pg_r90 > 0 and ng_f10 > 0 and ng_r90 > 0 and n_off > 0 and p_on > 0 and p_off > 0 and n_on > 0 and t_in_r > 0 and t_in_f > 0
  let n_quiet = n_off + 0.3e-9
  let p_quiet = p_off + 0.3e-9
  meas tran ng_kick max ng_on from=$&n_quiet to=315n
  meas tran pg_kick max pg_on from=$&p_quiet to=415n
  let pg_fall = (pg_f10 - pg_f90)*1e9
  let pg_rise = (pg_r90 - pg_r10)*1e9
  let ng_fall = (ng_f10 - ng_f90)*1e9
  let ng_rise = (ng_r90 - ng_r10)*1e9
  let dead_rise = (p_on - n_off)*1e9
  let dead_fall = (n_on - p_off)*1e9
  let delay_rise = (p_on - t_in_r)*1e9
  let delay_fall = (n_on - t_in_f)*1e9
  echo "pg_fall_ns = $&pg_fall"
  echo "pg_rise_ns = $&pg_rise"
  echo "ng_fall_ns = $&ng_fall"
  echo "ng_rise_ns = $&ng_rise"
  echo "dead_rise_ns = $&dead_rise"
  echo "dead_fall_ns = $&dead_fall"
  echo "delay_rise_ns = $&delay_rise"
  echo "ng_kick_v = $&ng_kick"
  echo "pg_kick_v = $&pg_kick"
  echo "delay_fall_ns = $&delay_fall"
else
  echo "drv: a gate edge was not found"
end
.endc
.end
