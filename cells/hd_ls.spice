.subckt hd_ls in out outb dvdd pvdd vneg gnd

* CORE INPUT INVERTERS
Xinvp1 inb in dvdd dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvn1 inb in gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinvp2 ina inb dvdd dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvn2 ina inb gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* UP TO 0..PVDD
* Pull-downs win at ss_cold: 4.24 kohm*um / 3 um = 1.4 kohm against 18.5 kohm*um / 1.5 um = 12 kohm
Xupn1 midb ina gnd gnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xupn2 mid inb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xupp1 mid midb pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xupp2 midb mid pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* DOWN TO VNEG..PVDD
* Each latch NMOS sits on a series NMOS gated by the same 0..PVDD signal as the pull-up on its side.
* The series device then has only PVDD of drive while the pull-up fights it, and none at VNEG = 0.
* Pull-ups win at ss_cold: 18.5 kohm*um / 8 um = 2.3 kohm against 2 x 4.24 kohm*um / 1 um = 8.5 kohm
Xdnp1 low midb pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdnp2 lowb mid pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdnn1 low lowb tail vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdnn2 lowb low tailb vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdns1 tail midb vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdns2 tailb mid vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTERS
Xoutp outb low pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xoutn outb low vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoutbp out lowb pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xoutbn out lowb vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
