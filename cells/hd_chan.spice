.subckt hd_chan in off out dvdd pvdd vneg gnd

* SHIFTERS
Xls_in in drv_in ls_inb dvdd pvdd vneg gnd hd_ls
Xls_off off ls_off ls_offb dvdd pvdd vneg gnd hd_ls

* DVDD DETECTOR
* det stays at PVDD until DVDD drives the long NMOS past the long PMOS load, near 1.2 V at tt.
* It draws a few uA from PVDD while DVDD is up.
Xdetn det dvdd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 l=3 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdetp det gnd pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=4 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdetinvp detb det pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdetinvn detb det gnd gnd sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLD LATCH AT VNEG
* Same ratio as the shifter's VNEG latch: 4 um pull-up against 0.5 um + 0.5 um in series
Xholdp1 hold detb pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xholdp2 holdb det pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xholdn1 hold holdb holdt vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xholdn2 holdb hold holdtb vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xholds1 holdt detb vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xholds2 holdtb det vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OFF OR HOLD
Xorp1 drv_off ls_offb pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xorp2 drv_off holdb pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xorn1 drv_off ls_offb ornet vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xorn2 ornet holdb vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DRIVER AND OUTPUT STAGE
Xdrv drv_in drv_off pg ng pvdd vneg hd_drv
Xstage pg ng out pvdd vneg hd_stage

.ends
