charge pump peak currents with overlapping phases
.include board.spice
.include ../cells/hd_ls.spice
.include ../cells/hd_pump.spice

.param period=651.04n
.param iload=66m
.param rexpect=1.5
.param vneg_mag={vdd - iload*rexpect}
.param rload={vneg_mag/iload}
.param vneg_start={0 - vneg_mag}

* PHASE TIMING
* Positive overlap keeps both phases requested for that long at every edge; a negative one is a gap.
* The first run overlaps by 5 ns, the second has the 10 ns gap of hd_nov.
.param overlap=5n
.param tedge=0.2n
.param tstart={20n + abs(overlap)}
.param phase_high={period/2 + overlap - tedge}
.param phase_low={period/2 - overlap - tedge}

* BOARD SUPPLIES
Xpsupply pvdd_b 0 board_supply volts={vdd}
Vipvdd pvdd_b pvdd_m 0
Xppin pvddp pvdd_m board_pin2
Xdsupply dvdd_b 0 board_supply volts={dvdd}
Xdpin dvdd dvdd_b board_pin
Xgpin gnd 0 board_pin2
Xgppin gndp 0 board_pin2

* PUMP CAPACITORS AND LOAD
Xcfpin cfp cfp_b board_pin2
Xcnpin cfn cfn_b board_pin2
Xfly cfp_b cfn_b board_cfly
Vivneg vneg_m vneg_b 0
Xvnpin vnegp vneg_m board_pin2
Xhold vneg_b 0 board_chold
Rload 0 load_m {rload}
Vload load_m vneg_b 0

* ON-CHIP DECOUPLING STAND-IN
Xdecp pvddp gndp sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000
Xdecn gndp vnegp sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000
Xdecd dvdd gnd sky130_fd_pr__cap_mim_m3_1 w=316 l=316

* PAD AND DIE CAPACITANCE
* Lossy capacitors on the nodes that reach ground only through pin inductors, as in the pump bench
Cpadp cfp_b padp 2p
Rpadp padp 0 10
Cpadn cfn_b padn 2p
Rpadn padn 0 10
Cpadv vneg_b padv 2p
Rpadv padv 0 10
Cdie gnd die 20p
Rdie die 0 5
Cdiep gndp diep 20p
Rdiep diep 0 5

* PHASE STIMULUS
* Four sources and four kit buffers in place of hd_nov, so the overlap is set exactly. Phase 2 is high
* at t = 0, as in the pump bench, so the operating point sets the flying capacitor from the hold capacitor.
Vlogic logic 0 {dvdd}
Vphi1 phi1src 0 pulse(0 {dvdd} {tstart - overlap/2} {tedge} {tedge} {phase_high} {period})
Vphi1b phi1bsrc 0 pulse({dvdd} 0 {tstart - overlap/2} {tedge} {tedge} {phase_high} {period})
Vphi2 phi2src 0 pulse({dvdd} 0 {tstart + overlap/2} {tedge} {tedge} {phase_low} {period})
Vphi2b phi2bsrc 0 pulse(0 {dvdd} {tstart + overlap/2} {tedge} {tedge} {phase_low} {period})
Vsoft softsrc 0 {dvdd}
Xbphi1 phi1src 0 0 logic logic phi1 sky130_fd_sc_hd__buf_4
Xbphi1b phi1bsrc 0 0 logic logic phi1b sky130_fd_sc_hd__buf_4
Xbphi2 phi2src 0 0 logic logic phi2 sky130_fd_sc_hd__buf_4
Xbphi2b phi2bsrc 0 0 logic logic phi2b sky130_fd_sc_hd__buf_4
Xbsoft softsrc 0 0 logic logic soft sky130_fd_sc_hd__buf_4

* DUT
* The 0 V sources sit between the on-chip decoupling and the pump, so they see what the switches draw.
Vport_p pvddp pump_pvddp 0
Vport_n pump_vnegp vnegp 0
Xpump phi1 phi1b phi2 phi2b soft soft cfp cfn pump_vnegp pump_pvddp gndp dvdd hd_pump

* Gear integration, as in the pump bench
.option method=gear

* PRECHARGE
.ic v(xhold.m2)={vneg_start}

.control
set num_threads=1
save v(phi1) v(phi2) v(dvdd) v(pvddp) v(gndp) v(cfp) v(cfn) v(pump_vnegp) i(vipvdd) i(vivneg) i(vport_p) i(vport_n)
+ v(xpump.req1) v(xpump.req3) v(xpump.g1a) v(xpump.g1b) v(xpump.g1c) v(xpump.g3a) v(xpump.g3b) v(xpump.g3c) v(xpump.g2) v(xpump.g4)
let tend = 20n + 6*651.04n
let tfrom = 10n
define larger(a, b) (a + b + abs(a - b))/2
define smaller(a, b) (a + b - abs(a - b))/2

* OVERLAP RUN, THEN GAP RUN
foreach run 1 2
  if $run = 2
    alterparam overlap=-10n
    reset
  end
  tran 0.05n $&tend 0 0.2n
  let half = v(dvdd)[0]/2

  * PHASE EDGES AT THE BUFFER OUTPUTS
  meas tran t1r when v(phi1)=$&half rise=1
  meas tran t2f when v(phi2)=$&half fall=1
  meas tran t2r when v(phi2)=$&half rise=1
  meas tran t1f when v(phi1)=$&half fall=1

  * SHIFTED REQUESTS OF S1 AND S3
  let mid1 = (v(pvddp)[0] + v(pump_vnegp)[0])/2
  let mid3 = v(pvddp)[0]/2
  meas tran r1r when v(xpump.req1)=$&mid1 rise=1
  meas tran r3f when v(xpump.req3)=$&mid3 fall=1
  meas tran r3r when v(xpump.req3)=$&mid3 rise=1
  meas tran r1f when v(xpump.req1)=$&mid1 fall=1

  * PEAK CURRENTS
  let ip_pin = abs(i(vipvdd))
  let in_pin = abs(i(vivneg))
  let ip_port = abs(i(vport_p))
  let in_port = abs(i(vport_n))
  meas tran pin_p max ip_pin from=$&tfrom to=$&tend
  meas tran pin_n max in_pin from=$&tfrom to=$&tend
  meas tran port_p max ip_port from=$&tfrom to=$&tend
  meas tran port_n max in_port from=$&tfrom to=$&tend

  * WORST SIMULTANEOUS GATE DRIVE OF EACH PAIR
  * Each drive is taken from the lower terminal of an NMOS and the higher of a PMOS, because cfp and cfn
  * can pass the rails, and the S1 and S3 drives are the largest of their three segments.
  let high1 = larger(v(pvddp), v(cfp))
  let drive1 = larger(larger(high1 - v(xpump.g1a), high1 - v(xpump.g1b)), high1 - v(xpump.g1c))
  let low3 = smaller(v(cfp), v(gndp))
  let drive3 = larger(larger(v(xpump.g3a), v(xpump.g3b)), v(xpump.g3c)) - low3
  let drive2 = v(xpump.g2) - smaller(v(cfn), v(gndp))
  let drive4 = v(xpump.g4) - smaller(v(cfn), v(pump_vnegp))
  let both13 = smaller(drive1, drive3)
  let both24 = smaller(drive2, drive4)
  meas tran drive13 max both13 from=$&tfrom to=$&tend
  meas tran drive24 max both24 from=$&tfrom to=$&tend

  if t1r > 0 and t2f > 0 and t2r > 0 and t1f > 0 and r1r > 0 and r3f > 0 and r3r > 0 and r1f > 0
    let ov_rise = (t2f - t1r)*1e9
    let ov_fall = (t1f - t2r)*1e9
    let req_rise = (r3f - r1r)*1e9
    let req_fall = (r1f - r3r)*1e9
    let ppin = pin_p*1000
    let npin = pin_n*1000
    let pport = port_p*1000
    let nport = port_n*1000
    if $run = 1
      echo "overlap_rise_ns = $&ov_rise"
      echo "overlap_fall_ns = $&ov_fall"
      echo "request_overlap_rise_ns = $&req_rise"
      echo "request_overlap_fall_ns = $&req_fall"
      echo "peak_pvddp_ma = $&ppin"
      echo "peak_vnegp_ma = $&npin"
      echo "peak_pvddp_port_ma = $&pport"
      echo "peak_vnegp_port_ma = $&nport"
      echo "s1_s3_drive_v = $&drive13"
      echo "s2_s4_drive_v = $&drive24"
    else
      let gap_rise = 0 - ov_rise
      let gap_fall = 0 - ov_fall
      echo "gap_rise_ns = $&gap_rise"
      echo "gap_fall_ns = $&gap_fall"
      echo "gap_request_overlap_rise_ns = $&req_rise"
      echo "gap_request_overlap_fall_ns = $&req_fall"
      echo "gap_peak_pvddp_ma = $&ppin"
      echo "gap_peak_vnegp_ma = $&npin"
      echo "gap_peak_pvddp_port_ma = $&pport"
      echo "gap_peak_vnegp_port_ma = $&nport"
      echo "gap_s1_s3_drive_v = $&drive13"
      echo "gap_s2_s4_drive_v = $&drive24"
    end
  else
    echo "pump_overlap: a phase edge was not found in run $run"
  end
end
.endc
.end
