* A finger without its width
.subckt narrow out ng vneg
X0 out ng vneg vneg sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 l=0.5
.ends narrow
