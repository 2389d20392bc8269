* A finger whose length does not parse as a number
.subckt badnumber out ng vneg
X0 out ng vneg vneg sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5.1
.ends badnumber
