.subckt hd_pump phi1 phi1b phi2 phi2b soft0 soft1 cfp cfn vnegp pvddp gndp dvdd

* LEVEL SHIFTERS
* S3 takes its request from phi2b through outb so that each clock output drives one shifter.
Xls1 phi1 req1 req1b dvdd pvddp vnegp gndp hd_ls
Xls2 phi1b req2b req2 dvdd pvddp vnegp gndp hd_ls
Xls3 phi2b req3b req3 dvdd pvddp gndp gndp hd_ls
Xls4 phi2 req4 req4b dvdd pvddp vnegp gndp hd_ls
Xlsoft0 soft0 soft0a soft0ab dvdd pvddp vnegp gndp hd_ls
Xlsoft1 soft1 soft1a soft1ab dvdd pvddp vnegp gndp hd_ls

* DVDD PRESENCE HOLD
* A copy of a shifter's first latch fight with its pull-down handicapped: hd_ls pulls down with 3/0.5
* against a 1.5/0.5 pull-up (2:1), this sense with 0.42/0.5 against 0.52/0.5 (1:1.24, 2.5 times weaker).
* With the same devices and lengths it tracks the shifters over process, temperature and both supplies, and
* lets go only once every shifter has flipped, so no switch acts on a latch state left from before DVDD
* (doc/notes/pump_hold_trip.md). A 2:1 handicap left 0.11 V at ss, -20 C, 1.65 V; a 3:1 one let go at
* 1.56 V of DVDD at ss, 85 C with 1.65 V of DVDD and 1.95 V of PVDD, too near the lowest DVDD. It draws the
* pull-up's saturation current from PVDD while DVDD is up, and nothing while DVDD is missing.
XNhold hold dvdd gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.42 nf=1 ad=0.122 as=0.122 pd=1 ps=1
XPhold hold gndp pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=0.52 nf=1 ad=0.151 as=0.151 pd=1.62 ps=1.62
* Hysteresis: once ready, a half-strength pull-down joins, so the hold acts again only 0.06 to 0.11 V of DVDD
* below its release point (hold bench at 16 crossings), and a slow ramp of DVDD cannot make it chatter.
XNhys hold dvdd hys gndp sky130_fd_pr__nfet_g5v0d10v5 l=1 w=0.42 nf=1 ad=0.122 as=0.122 pd=1 ps=1
XNhyss hys ready gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.42 nf=1 ad=0.122 as=0.122 pd=1 ps=1
XPhold1 ready hold pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XNhold1 ready hold gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPhold2 readyb ready pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XNhold2 readyb ready gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPhlata readya readyb pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
XPhlatb readyab ready pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
XNhlata readya readyab vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=2 w=0.42 nf=1 ad=0.122 as=0.122 pd=1 ps=1
XNhlatb readyab readya vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=2 w=0.42 nf=1 ad=0.122 as=0.122 pd=1 ps=1

* SOFT BITS IN THE S3 DOMAIN
XPsoft0 soft0g soft0ab pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XNsoft0 soft0g soft0ab gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPsoft1 soft1g soft1ab pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XNsoft1 soft1g soft1ab gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* INTERLOCK SENSES
* Each low-trip sense is the same device type as the switch it watches, on the same source rail, so it trips at that switch's threshold.
* The high-trip senses on g2 and g4 report a cfn switch as on only once its gate is within about a threshold of PVDD.
XPsen30 sen3_s0 g3a pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XPsen31 sen3_s1 g3b sen3_s0 pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XPsen32 s3off g3c sen3_s1 pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNsen30 s3off g3a gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XNsen31 s3off g3b gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XNsen32 s3off g3c gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPsen3i s3offb s3off pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XNsen3i s3offb s3off gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPs3lata s3offa s3offb pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
XPs3latb s3ona s3off pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
XNs3lata s3offa s3ona vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=2 w=0.42 nf=1 ad=0.122 as=0.122 pd=1 ps=1
XNs3latb s3ona s3offa vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=2 w=0.42 nf=1 ad=0.122 as=0.122 pd=1 ps=1
XPsen10 s1on g1a pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPsen11 s1on g1b pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPsen12 s1on g1c pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XNsen10 s1on g1a sen1_s0 vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XNsen11 sen1_s0 g1b sen1_s1 vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XNsen12 sen1_s1 g1c vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPsen1i s1onb s1on pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XNsen1i s1onb s1on vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPsen1o s1off s1on pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XNsen1o s1off s1on gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPsen2 s2off g2 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 nf=1 ad=0.122 as=0.122 pd=1 ps=1
XNsen2 s2off g2 vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPsen4 s4off g4 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 nf=1 ad=0.122 as=0.122 pd=1 ps=1
XNsen4 s4off g4 vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPup2 s2onb g2 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNup2 s2onb g2 vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=2 w=0.42 nf=1 ad=0.122 as=0.122 pd=1 ps=1
XPup2i s2on s2onb pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XNup2i s2on s2onb vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPup4 s4onb g4 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNup4 s4onb g4 vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=2 w=0.42 nf=1 ad=0.122 as=0.122 pd=1 ps=1
XPup4i s4on s4onb pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XNup4i s4on s4onb gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* S1 DRIVE
* S1 turns on only after S3 is off and S2 is on.
XPen10 en1b req1 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPen11 en1b s3offa pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPen12 en1b s2on pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPen13 en1b readya pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XNen10 en1b req1 en1_s0 vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNen11 en1_s0 s3offa en1_s1 vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNen12 en1_s1 s2on en1_s2 vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNen13 en1_s2 readya vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XPsel1a0 sel1a_s0 en1b pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
XPsel1a1 on1a vnegp sel1a_s0 pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
XNsel1a0 on1a en1b vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XNsel1a1 on1a vnegp vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XP1ad1 1a_1 on1a pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1.5 nf=1 ad=0.435 as=0.435 pd=2.08 ps=2.08
XN1ad1 1a_1 on1a vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.8 nf=1 ad=0.232 as=0.232 pd=1.38 ps=1.38
XP1ad2 1a_2 1a_1 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=9.3 nf=1 ad=2.697 as=2.697 pd=9.88 ps=9.88
XN1ad2 1a_2 1a_1 vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4.6 nf=1 ad=1.334 as=1.334 pd=5.18 ps=5.18
* 4.6 pF, 12 um/pF up for a 2.3 ns turn-off
XP1ad3 g1a 1a_2 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=56 nf=3 ad=16.24 as=16.24 pd=57.74 ps=57.74
XN1ad3 g1a 1a_2 vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=28 nf=2 ad=8.12 as=8.12 pd=29.16 ps=29.16
XPsel1b0 sel1b_s0 en1b pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
XPsel1b1 on1b soft0ab sel1b_s0 pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
XNsel1b0 on1b en1b vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XNsel1b1 on1b soft0ab vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XP1bd1 1b_1 on1b pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4.6 nf=1 ad=1.334 as=1.334 pd=5.18 ps=5.18
XN1bd1 1b_1 on1b vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2.3 nf=1 ad=0.667 as=0.667 pd=2.88 ps=2.88
XP1bd2 1b_2 1b_1 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=28 nf=2 ad=8.12 as=8.12 pd=29.16 ps=29.16
XN1bd2 1b_2 1b_1 vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=14 nf=1 ad=4.06 as=4.06 pd=14.58 ps=14.58
* 13.9 pF, 12 um/pF up for a 2.3 ns turn-off
XP1bd3 g1b 1b_2 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=167 nf=9 ad=48.43 as=48.43 pd=172.22 ps=172.22
XN1bd3 g1b 1b_2 vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=83 nf=5 ad=24.07 as=24.07 pd=85.9 ps=85.9
XPsel1c0 sel1c_s0 en1b pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
XPsel1c1 on1c soft1ab sel1c_s0 pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
XNsel1c0 on1c en1b vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XNsel1c1 on1c soft1ab vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XP1cd1 1c_1 on1c pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=19 nf=1 ad=5.51 as=5.51 pd=19.58 ps=19.58
XN1cd1 1c_1 on1c vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=9.3 nf=1 ad=2.697 as=2.697 pd=9.88 ps=9.88
XP1cd2 1c_2 1c_1 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=111 nf=6 ad=32.19 as=32.19 pd=114.48 ps=114.48
XN1cd2 1c_2 1c_1 vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=56 nf=3 ad=16.24 as=16.24 pd=57.74 ps=57.74
* 55.5 pF, 12 um/pF up for a 2.3 ns turn-off
XP1cd3 g1c 1c_2 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=666 nf=34 ad=193.14 as=193.14 pd=685.72 ps=685.72
XN1cd3 g1c 1c_2 vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=333 nf=17 ad=96.57 as=96.57 pd=342.86 ps=342.86

* S2 DRIVE
* S2 turns on only after S4 is off, and stays on until every S1 segment is off, so cfn is never left floating while current flows.
XPkeep20 want2 req2b pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPkeep21 want2 s1onb pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XNkeep20 want2 req2b keep2_s0 vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XNkeep21 keep2_s0 s1onb vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPen20 en2b want2 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPen21 en2b s4off pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPen22 en2b readya pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XNen20 en2b want2 en2_s0 vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XNen21 en2_s0 s4off en2_s1 vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XNen22 en2_s1 readya vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XP2d1 2_1 en2b pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=22 nf=2 ad=6.38 as=6.38 pd=23.16 ps=23.16
XN2d1 2_1 en2b vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=11 nf=1 ad=3.19 as=3.19 pd=11.58 ps=11.58
XP2d2 2_2 2_1 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=129 nf=7 ad=37.41 as=37.41 pd=133.06 ps=133.06
XN2d2 2_2 2_1 vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=65 nf=4 ad=18.85 as=18.85 pd=67.32 ps=67.32
* 64.7 pF, 6 um/pF down for a 1.8 ns turn-off
XP2d3 g2 2_2 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=776 nf=39 ad=225.04 as=225.04 pd=798.62 ps=798.62
XN2d3 g2 2_2 vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=388 nf=20 ad=112.52 as=112.52 pd=399.6 ps=399.6

* S3 DRIVE
* S3 turns on only after S1 is off and S4 is on.
XPen30 en3b req3 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XPen31 en3b s1off pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XPen32 en3b s4on pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XPen33 en3b ready pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XNen30 en3b req3 en3_s0 gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
XNen31 en3_s0 s1off en3_s1 gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
XNen32 en3_s1 s4on en3_s2 gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
XNen33 en3_s2 ready gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
XPen3i en3 en3b pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNen3i en3 en3b gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XPsel3a0 on3ab en3 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XPsel3a1 on3ab pvddp pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XNsel3a0 on3ab en3 sel3a_s0 gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNsel3a1 sel3a_s0 pvddp gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XP3ad1 3a_1 on3ab pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=3.7 nf=1 ad=1.073 as=1.073 pd=4.28 ps=4.28
XN3ad1 3a_1 on3ab gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2.3 nf=1 ad=0.667 as=0.667 pd=2.88 ps=2.88
XP3ad2 3a_2 3a_1 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=22 nf=2 ad=6.38 as=6.38 pd=23.16 ps=23.16
XN3ad2 3a_2 3a_1 gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=14 nf=1 ad=4.06 as=4.06 pd=14.58 ps=14.58
* 8.3 pF at PVDD swing, 10 um/pF down
XP3ad3 g3a 3a_2 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=133 nf=7 ad=38.57 as=38.57 pd=137.06 ps=137.06
XN3ad3 g3a 3a_2 gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=83 nf=5 ad=24.07 as=24.07 pd=85.9 ps=85.9
XPsel3b0 on3bb en3 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XPsel3b1 on3bb soft0g pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XNsel3b0 on3bb en3 sel3b_s0 gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNsel3b1 sel3b_s0 soft0g gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XP3bd1 3b_1 on3bb pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=11 nf=1 ad=3.19 as=3.19 pd=11.58 ps=11.58
XN3bd1 3b_1 on3bb gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=6.9 nf=1 ad=2.001 as=2.001 pd=7.48 ps=7.48
XP3bd2 3b_2 3b_1 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=67 nf=4 ad=19.43 as=19.43 pd=69.32 ps=69.32
XN3bd2 3b_2 3b_1 gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=42 nf=3 ad=12.18 as=12.18 pd=43.74 ps=43.74
* 25.0 pF at PVDD swing, 10 um/pF down
XP3bd3 g3b 3b_2 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=400 nf=20 ad=116 as=116 pd=411.6 ps=411.6
XN3bd3 g3b 3b_2 gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=250 nf=13 ad=72.5 as=72.5 pd=257.54 ps=257.54
XPsel3c0 on3cb en3 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XPsel3c1 on3cb soft1g pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XNsel3c0 on3cb en3 sel3c_s0 gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNsel3c1 sel3c_s0 soft1g gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XP3cd1 3c_1 on3cb pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=44 nf=3 ad=12.76 as=12.76 pd=45.74 ps=45.74
XN3cd1 3c_1 on3cb gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=28 nf=2 ad=8.12 as=8.12 pd=29.16 ps=29.16
XP3cd2 3c_2 3c_1 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=266 nf=14 ad=77.14 as=77.14 pd=274.12 ps=274.12
XN3cd2 3c_2 3c_1 gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=167 nf=9 ad=48.43 as=48.43 pd=172.22 ps=172.22
* 99.9 pF at PVDD swing, 10 um/pF down
XP3cd3 g3c 3c_2 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1599 nf=80 ad=463.71 as=463.71 pd=1645.4 ps=1645.4
XN3cd3 g3c 3c_2 gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=999 nf=50 ad=289.71 as=289.71 pd=1028 ps=1028

* S4 DRIVE
* S4 turns on only after S2 is off, and stays on until every S3 segment is off.
XPkeep40 want4 req4b pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPkeep41 want4 s3offa pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XNkeep40 want4 req4b keep4_s0 vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XNkeep41 keep4_s0 s3offa vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPen40 en4b want4 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPen41 en4b s2off pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPen42 en4b readya pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XNen40 en4b want4 en4_s0 vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XNen41 en4_s0 s2off en4_s1 vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XNen42 en4_s1 readya vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XP4d1 4_1 en4b pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=16 nf=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XN4d1 4_1 en4b vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=7.8 nf=1 ad=2.262 as=2.262 pd=8.38 ps=8.38
XP4d2 4_2 4_1 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=94 nf=5 ad=27.26 as=27.26 pd=96.9 ps=96.9
XN4d2 4_2 4_1 vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=47 nf=3 ad=13.63 as=13.63 pd=48.74 ps=48.74
* 47.0 pF, 6 um/pF down
XP4d3 g4 4_2 pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=564 nf=29 ad=163.56 as=163.56 pd=580.82 ps=580.82
XN4d3 g4 4_2 vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=282 nf=15 ad=81.78 as=81.78 pd=290.7 ps=290.7

* SWITCHES
* S1 1/16, 2.490 ohm at ss_hot: 8.34 kohm*um / 3.35 mm
XS1a cfp g1a pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=3350 nf=168 ad=971.5 as=971.5 pd=3447.44 ps=3447.44
* S1 3/16, 0.830 ohm at ss_hot: 8.34 kohm*um / 10.05 mm
XS1b cfp g1b pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10050 nf=503 ad=2914.5 as=2914.5 pd=10341.7 ps=10341.7
* S1 12/16, 0.207 ohm at ss_hot: 8.34 kohm*um / 40.2 mm
XS1c cfp g1c pvddp pvddp sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40200 nf=2010 ad=11658 as=11658 pd=41365.8 ps=41365.8
* 0.135 ohm at ss_hot: 5.84 kohm*um / 43.2 mm, own well at cfn
XS2 cfn g2 gndp cfn sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=43200 nf=2160 ad=12528 as=12528 pd=44452.8 ps=44452.8
* S3 1/16, 1.081 ohm at ss_hot: 5.84 kohm*um / 5.4 mm
XS3a cfp g3a gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5400 nf=270 ad=1566 as=1566 pd=5556.6 ps=5556.6
* S3 3/16, 0.360 ohm at ss_hot: 5.84 kohm*um / 16.2 mm
XS3b cfp g3b gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=16200 nf=810 ad=4698 as=4698 pd=16669.8 ps=16669.8
* S3 12/16, 0.090 ohm at ss_hot: 5.84 kohm*um / 64.8 mm
XS3c cfp g3c gndp gndp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=64800 nf=3240 ad=18792 as=18792 pd=66679.2 ps=66679.2
* 0.093 ohm at ss_hot: 2.69 kohm*um / 28.8 mm
XS4 cfn g4 vnegp vnegp sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=28800 nf=1440 ad=8352 as=8352 pd=29635.2 ps=29635.2

* WIRE LOADS
* cfp and cfn buses from the switch arrays to the double-bonded pads, about 0.6 mm of stacked metal each.
Cwirecfp cfp gndp 2p
Cwirecfn cfn gndp 2p
* Gate buses, 0.02 pF per mm of switch (already in the driver loads).
Cwireg1a g1a pvddp 0.067p
Cwireg1b g1b pvddp 0.201p
Cwireg1c g1c pvddp 0.804p
Cwireg2 g2 vnegp 0.864p
Cwireg3a g3a gndp 0.108p
Cwireg3b g3b gndp 0.324p
Cwireg3c g3c gndp 1.3p
Cwireg4 g4 vnegp 0.576p
.ends
