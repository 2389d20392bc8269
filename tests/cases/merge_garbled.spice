* A device line whose source area lost its equals sign
.subckt garbled out ng vneg
X0 out ng vneg vneg sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 vneg ng out vneg sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as 1.45 ps=10.29 w=10 l=0.5
.ends garbled
