.subckt hd_drv in off pg ng pvdd vneg

* OFF INVERTER
Xoffp offb off pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoffn offb off vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE SENSE
* Both sense inverters are skewed toward the off side, so each one reports its gate as off only
* near the power device's threshold. The chain delay that follows covers the rest of the swing.
* The skew is held to about 3:1 so that the incoming device turns on soon after the node has swung on a
* soft edge. At 10:1 the node reached the other rail 0.5 ns before the incoming gate, overshot by up to
* 1.4 V and put 5.18 V on the NMOS gate at ff_cold (doc/notes/device_voltages.md).
Xsenpp pgsense pg pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=12 nf=2 ad=3.48 as=3.48 pd=13.16 ps=13.16 ; trip high: 12/0.5 against 3.8/1
Xsenpn pgsense pg vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=1 w=3.8 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsennp ngsense ng pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=3.8 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsennn ngsense ng vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; trip low: 6/0.5 against 3.8/0.5

* PMOS REQUEST
* preq falls only with in high, off low and the NMOS gate sensed off.
Xnandp1 preq in pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnandp2 preq offb pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnandp3 preq ngsense pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnandn1 preq in nand1 vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnandn2 nand1 offb nand2 vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnandn3 nand2 ngsense vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* NMOS REQUEST
* nreq rises only with in low, off low and the PMOS gate sensed off.
Xnorp1 nor1 in pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnorp2 nor2 off nor1 pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnorp3 nreq pgsense nor2 pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnorn1 nreq in vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnorn2 nreq off vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnorn3 nreq pgsense vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS GATE CHAIN
Xpdrv1p p1 preq pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpdrv1n p1 preq vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpdrv2p p2 p1 pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=12 nf=2 ad=3.48 as=3.48 pd=13.16 ps=13.16
Xpdrv2n p2 p1 vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpdrv3p p3 p2 pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=60 nf=6 ad=17.4 as=17.4 pd=63.48 ps=63.48
Xpdrv3n p3 p2 vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=20 nf=2 ad=5.8 as=5.8 pd=21.16 ps=21.16
* pg up (PMOS off) about 1 ns at ss_hot: 8.34 kohm*um / 300 um = 28 ohm into about 15 pF
Xpdrv4p pg p3 pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=300 nf=30 ad=87 as=87 pd=317.4 ps=317.4
* pg down (PMOS on) slower by design: 2.69 kohm*um / 80 um = 34 ohm, about 1.7 ns large signal
Xpdrv4n pg p3 vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=80 nf=8 ad=23.2 as=23.2 pd=84.64 ps=84.64

* NMOS GATE CHAIN
Xndrv1p n1 nreq pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xndrv1n n1 nreq vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1.4 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xndrv2p n2 n1 pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xndrv2n n2 n1 vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xndrv3p n3 n2 pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32
Xndrv3n n3 n2 vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ng up (NMOS on): 8.34 kohm*um / 100 um = 83 ohm into about 5 pF
Xndrv4p ng n3 pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=29 as=29 pd=105.8 ps=105.8
* ng down (NMOS off) and held against the switch node kick: 2.69 kohm*um / 50 um = 54 ohm
Xndrv4n ng n3 vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=50 nf=5 ad=14.5 as=14.5 pd=52.9 ps=52.9

.ends
