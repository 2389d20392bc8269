non-overlap clock generator gaps
.include ../cells/hd_nov.spice
.include ../cells/hd_ls.spice
.param period=651.04n

* SUPPLIES
Vdvdd dvdd 0 {dvdd}
Vpvdd pvdd 0 {vdd}
Vlogic logic 0 {dvdd}

* STIMULUS
Vclk clksrc 0 pulse(0 {dvdd} 100n 0.2n 0.2n {period/2-0.2n} {period})
Ven ensrc 0 pwl(0 0 50n 0 50.2n {dvdd})
Xbclk clksrc 0 0 logic logic clk sky130_fd_sc_hd__buf_4
Xben ensrc 0 0 logic logic en sky130_fd_sc_hd__buf_4

* DUT AND SHIFTER LOADS
Xdut clk en phi1 phi1b phi2 phi2b dvdd 0 hd_nov
Xl1 phi1 l1 l1b dvdd pvdd 0 0 hd_ls
Xl2 phi1b l2 l2b dvdd pvdd 0 0 hd_ls
Xl3 phi2 l3 l3b dvdd pvdd 0 0 hd_ls
Xl4 phi2b l4 l4b dvdd pvdd 0 0 hd_ls

.control
set num_threads=1
save phi1 phi2 dvdd
tran 0.02n 1.5u
let half = v(dvdd)[0]/2
meas tran gap_fall trig v(phi1) val=$&half fall=1 targ v(phi2) val=$&half rise=2
meas tran gap_rise trig v(phi2) val=$&half fall=2 targ v(phi1) val=$&half rise=2
meas tran width1 trig v(phi1) val=$&half rise=2 targ v(phi1) val=$&half fall=2
if gap_fall > 0
  let g1 = gap_fall*1e9
  echo "gap_fall_ns = $&g1"
end
if gap_rise > 0
  let g2 = gap_rise*1e9
  echo "gap_rise_ns = $&g2"
end
let w1 = width1*1e9
echo "phi1_width_ns = $&w1"
.endc
.end
