* Wiring capacitors in several notations beside two fingers and other elements
.subckt caps a b vss
X0 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X1 vss b a vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X2 a vss sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4
R0 a b 10
Cw0 a b 2.51584e-15
Cw1 a vss 1.5f
Cw2 b vss 0.003p
C3 a vss 4e-16
.ends caps
