device on-resistance sweep
Vd d 0 0.05
Vg g 0 {2*vdd}
XMn d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1000 nf=100 ad=290 as=290 pd=1058 ps=1058
Vdp dp 0 {-0.05}
Vgp gp 0 {-2*vdd}
XMp dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1000 nf=100 ad=290 as=290 pd=1058 ps=1058
Vd18 d18 0 0.05
Vg18 g18 0 {dvdd}
XMn18 d18 g18 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1000 nf=100 ad=290 as=290 pd=1058 ps=1058
Vdp18 dp18 0 -0.05
Vgp18 gp18 0 {-dvdd}
XMp18 dp18 gp18 0 0 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1000 nf=100 ad=290 as=290 pd=1058 ps=1058
Vdd vd 0 {dvdd}
Va a 0 pulse(0 {dvdd} 1n 0.1n 0.1n 5n 10n)
Xbuf a 0 0 vd vd y sky130_fd_sc_hd__buf_4
Cy y 0 10f
.control
set num_threads=1
op
let rn = 0.05/(-i(vd))*1000
let rp = 0.05/(i(vdp))*1000
let rn18 = 0.05/(-i(vd18))*1000
let rp18 = 0.05/(i(vdp18))*1000
echo "rw_n = $&rn"
echo "rw_p = $&rp"
echo "rw_n_1v = $&rn18"
echo "rw_p_1v = $&rp18"
.endc
.end
