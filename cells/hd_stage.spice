.subckt hd_stage pg ng out pvdd vneg

* POWER DEVICES
* 0.91 ohm at ss_hot: 8.34 kohm*um / 9.2 mm, 920 fingers of 10 um
Xpower_p out pg pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=9200 nf=920 ad=2668 as=2668 pd=9733.6 ps=9733.6
* 0.90 ohm at ss_hot: 2.69 kohm*um / 3.0 mm, 300 fingers of 10 um
Xpower_n out ng vneg vneg sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3000 nf=300 ad=870 as=870 pd=3174 ps=3174

.ends
