* Four fingers of one NMOS and three of one PMOS, drain and source alternating
.subckt split out ng pg pvdd vneg
X0 vneg ng out vneg sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
X1 out ng vneg vneg sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 vneg ng out vneg sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X3 out ng vneg vneg sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29
+ as=2.9 ps=20.58 w=10 l=0.5
X4 pvdd pg out pvdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.1 pd=8.2 as=0.7 ps=5.4 w=4 l=0.5 nf=2
X5 out pg pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 AD=0.6 PD=4.4 AS=0.9 PS=6.1 W=2 L=0.5 m=2
Cw0 out vneg 1.2e-15
.ends split
