.subckt hd_nov clk en phi1 phi1b phi2 phi2b dvdd gnd

* INPUTS
Xclkb clk gnd gnd dvdd dvdd clkb sky130_fd_sc_hd__inv_1
Xenb en gnd gnd dvdd dvdd enb sky130_fd_sc_hd__inv_1

* CROSS-COUPLED NOR
Xnor1 clkb late2 enb gnd gnd dvdd dvdd pre1 sky130_fd_sc_hd__nor3_1
Xnor2 clk late1 enb gnd gnd dvdd dvdd pre2 sky130_fd_sc_hd__nor3_1

* GAP DELAY, PHASE 1 SIDE
* Only the pull-up is starved, so a falling pre1 releases phase 2 late while a rising pre1 blocks it at once.
XMp1 slow1 pre1 dvdd dvdd sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0
XMn1 slow1 pre1 gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
Xcap1 slow1 gnd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xsq1 slow1 gnd gnd dvdd dvdd late1 sky130_fd_sc_hd__inv_1

* GAP DELAY, PHASE 2 SIDE
XMp2 slow2 pre2 dvdd dvdd sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0
XMn2 slow2 pre2 gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
Xcap2 slow2 gnd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xsq2 slow2 gnd gnd dvdd dvdd late2 sky130_fd_sc_hd__inv_1

* OUTPUTS
Xo1 pre1 gnd gnd dvdd dvdd phi1 sky130_fd_sc_hd__buf_2
Xo1b pre1 gnd gnd dvdd dvdd phi1b sky130_fd_sc_hd__inv_2
Xo2 pre2 gnd gnd dvdd dvdd phi2 sky130_fd_sc_hd__buf_2
Xo2b pre2 gnd gnd dvdd dvdd phi2b sky130_fd_sc_hd__inv_2
.ends
