# hd_chan layout notes

## Design

hd_chan is drawn flat by layout/hd_chan.py, which places gdstk rectangles from the size table at its top (w, l and nf as the schematics give them) and checks that the rows of every 10 um device hold exactly its fingers. `make layout` writes build/layout/hd_chan.gds. The pad side is south and the core side north.

- The output PMOS (920 fingers in 8 rows of 115) is in the west and the output NMOS (300 fingers in 8 rows of 38 or 37) in the east, each in its own guard ring: an n tap at pvdd around the PMOS and a p tap at vneg around the NMOS.
- The driver's last stages sit between the arrays on the same 12 um row grid. pdrv4p (2 rows of 15) and pdrv4n (8) face the PMOS across the pg trunk, ndrv4p (10) and ndrv4n (5) face the NMOS across the ng trunk, and a supply trunk runs between the two columns. Every output row's gate bar runs straight into its trunk, so the two trunks are the whole pg and ng straps, apart from the lanes up to the gate-sense inverters.
- The logic is one band north of the arrays. From west to east it holds the 1.8 V inverters of both shifters, the grounded stack (the 0..PVDD latches of both shifters and the DVDD detector), the latch stack (the VNEG latches and output inverters of both shifters, the hold latch and the off-or-hold gate) and the driver's first stages (off inverter, gate sense, NAND, NOR, stages 1 to 3), which sit over the driver columns.

Each latch pair and each gate-sense pair is two strips side by side in the same orientation, source to the west: Xupp1/2, Xupn1/2, Xdnp1/2, Xdnn+Xdns, Xoutp/Xoutbp, Xoutn/Xoutbn, Xholdp1/2, Xholdn+Xholds, Xsenpp/Xsennp and Xsenpn/Xsennn.

## Wells

- The substrate is gnd. The grounded stack's NMOS (Xupn1 and Xupn2 of both shifters, Xdetn, Xdetinvn) and the 1.8 V NMOS sit in it, with p taps on the gnd rail.
- Every NMOS at vneg is in one isolated p-well: a deep n-well over the arrays, the driver columns and an upper arm that holds the latch and driver stacks. Its n-well ring runs from 0.4 um outside to 1.03 um inside the deep n-well's edge and carries an n tap ring, which via stacks on the west side tie to the pvdd met5 plane.
- The PMOS at pvdd sit in n-wells inside the deep n-well. The output PMOS well takes in pdrv4p and merges with the ring. ndrv4p has an n-well of its own. The grounded stack's PMOS have theirs 7.8 um from the deep n-well. The pfet_01v8 sit in an n-well at dvdd, 2.8 um outside HVI and 4.1 um from the grounded stack's n-well.
- Every diffusion lies within 15 um of a tap. Each output row has a tap strip below it, and each logic stack has its n tap and p tap strips between its P and N rows.

## Straps and current density

Each output row carries four met2 stripes over its fingers (source, drain, source, drain from the south), with every source and drain column of met1 (0.37 um) tied to its own two stripes. Vertical straps of met3 and met4 together (4.6 um, 0.4 um apart) alternate source and drain across each array and take the stripes through via2. Above the straps, met5 is split at y = 47.2 um, which halves the current any strap carries: out takes the southern half across the whole width, pvdd the northern half over the PMOS and the pdrv4p and ndrv4p rows, vneg the northern half over the NMOS and the pdrv4n and ndrv4n rows. The supply trunk between the driver columns reaches met5 through via stacks.

The design current is the filter current at its peak, 45 mA DC and 12 mA of ripple, 57 mA. The dead-time diode current is the same inductor current in the body diodes, so it uses the out straps and then the body tap strips of the arrays, each of which has via1 along its length into the source stripe.

| Section | Layer | Width | Current | Density | Limit |
| --- | --- | --- | --- | --- | --- |
| out, south edge | met5 | 163.2 um | 57 mA | 0.35 mA/um | 2.3 mA/um |
| pvdd, west edge | met5 | 52.8 um | 57 mA | 1.08 mA/um | 2.3 mA/um |
| vneg, east edge | met5 | 52.8 um | 57 mA | 1.08 mA/um | 2.3 mA/um |
| PMOS straps of one net at y = 47.2 um | met3 and met4 | 9 x 4.6 um each | 28.5 mA | 0.34 mA/um | 1.5 mA/um |
| NMOS straps of one net at y = 47.2 um | met3 and met4 | 3 x 4.6 um each | 28.5 mA | 1.03 mA/um | 1.5 mA/um |
| NMOS finger column between stripes | met1 | 0.37 um | 0.11 mA | 0.30 mA/um | 0.65 mA/um |

The tightest section is the NMOS straps, with a margin of 1.46 at the 57 mA peak and 1.8 at 45 mA DC.

The kit does not state these limits. The SkyWater SKY130 process design rules, periphery rules, rule x.4, refer electromigration to electrical design rules that the open PDK does not contain, and the PDK tree on this machine holds none. We used the estimates that the open_pdks maintainer derived from the aluminium thicknesses and published on the open-source-silicon forum (thread "Are there any limitations on the width of the metal if there is a large current running through?"): 0.65 mA/um for met1 and met2, 1.5 mA/um for met3 and met4, 2.3 mA/um for met5. They are estimates and not foundry figures.

## Logic wiring

A logic stack is a row of P strips over its two tap strips and a row of N strips below them. Every gate, and every source or drain that is not on the row's rail, runs out in met1 to a channel of met2 tracks beyond the row, one track a net. A net that leaves its channel runs north or south in a met3 lane inside its own stack, at the free place nearest the middle of what it joins, and nets shared between stacks join their lanes with a met4 bus over the band. The lanes of p3, n3, pg and ng drop from the driver stack into the driver columns, and the pvdd and vneg lanes land on their met5 planes north of the arrays. Series nodes that only one strip uses (the shifters' tails, the hold latch's tails, the NAND and NOR nodes) stay inside their strips.

## Ports

| Port | Layer | Place |
| --- | --- | --- |
| in, off | met2 | input tracks of the 1.8 V inverters |
| dvdd | met1 | P rail of the 1.8 V stack |
| gnd | met1 | N rail of the grounded stack |
| out | met5 | southern plane |
| pvdd | met5 | north-western plane |
| vneg | met5 | north-eastern plane |
| pg, ng (inner nets, probed by the deadtime bench) | met2 | gate trunks |

## Results

All runs on 23 December 2026, the machine's date, with build/lvs/ made by `sh layout/lvs_copies.sh` (the schematics without their wire loads, which LVS would refuse as ideal elements).

| Command | Result |
| --- | --- |
| `signoff run signoff/hd_chan.toml --only drc,lvs,pex -j 1` | drc pass (KLayout deck and Magic's full rules, no violation, 40 s), lvs pass (86 devices and 7 ports match), pex pass; hd_chan.area_um2 = 24138 (163.2 x 147.9 um), hd_chan.wiring_fF = 8822 |
| `signoff extract signoff/hd_chan.toml hd_chan` | 1363 instances (1002 pfet_g5v0d10v5, 353 nfet_g5v0d10v5, 4 pfet_01v8, 4 nfet_01v8), 379 capacitors, 8822 fF in all |
| `signoff run signoff/hd_chan.toml --only faults -j 1` | latch_wrong_side caught by lvs |

Magic's wiring capacitance, summed over each net's capacitors in build/extracted/hd_chan.spice:

| Net | Extracted | Schematic estimate | Largest parts |
| --- | --- | --- | --- |
| out | 4249 fF | 500 fF | to pvdd 2745, vneg 907, pg 448, ng 148 |
| pg | 1210 fF | 300 fF | to pvdd 704, out 448 |
| ng | 435 fF | 150 fF | to vneg 240, out 148 |
| pvdd | 6697 fF | none | to out 2745, gnd 2153 (deep n-well to substrate), vneg 954, pg 704 |
| vneg | 2188 fF | none | to pvdd 954, out 907, ng 240 |

Most of pg and ng is the coupling of each gate finger to the contacted source and drain columns beside it, about 1.3 fF a finger. In test builds, taking the met2 off the gate bars saved 146 fF on pg and narrowing the met1 columns from 0.37 um to 0.23 um changed it by less than 10 fF, so we kept the wide columns and took the met2 off the bars except where a bar crosses its guard ring. out couples to pvdd and vneg through the interleaved columns, stripes and straps of both arrays, whereas the estimate counted only a strap to the pad. The drains' junction capacitance is in the devices' ad and as, not in these figures.

The image doc/hd_chan_layout.png was made by `klayout -zz -r layout/plot_layout.py -rd input=build/layout/hd_chan.gds -rd output=doc/hd_chan_layout.png -rd width=1000 -rd height=900` from this GDS.

## DRC failures and fixes

These were found with the kit's KLayout deck (one thread) and Magic's full rules run directly on the GDS while drawing, before the first signoff run. LVS matched at every signoff run.

- KLayout m1.1 and m1.2, 84 markers on the output rows: each column's met1 ran the full length of its licons and merged with the met1 gate bar, which would have shorted every gate to its source and drain. The column's mcons and met1 now stop at 9.5 um, 0.25 um short of the bar.
- KLayout nsdm.1, 10 markers: the deep n-well ring's n tap implant lay 0.14 um from the PMOS guard ring's implant (0.38 um needed). The deep n-well edge moved 0.29 um out.
- KLayout m1.2, 8 markers in the 1.8 V inverters: with L = 0.15 um and 0.6 um source and drain columns, a gate's via pad came 0.13 um from the next column's stub. Strips with L under 0.5 um now have 0.65 um columns.
- KLayout m1.6, 2 markers: the met1 of a series node that joins nothing (a 0.5 um wide strip) was 0.067 um2 against 0.083 um2. Column met1 is now at least 0.4 um long.
- KLayout via.2, 10 markers: a rail's evenly spaced via1 fell inside a lane's via stack. Rail via1s now skip the lanes.
- Magic licon.8a, 32 markers: the poly pads of the 1.8 V gates overlapped their contacts by only 0.05 um towards the diffusion. The pads now overlap by 0.08 um both ways.
- After the logic moved into one band, KLayout via3.4_a (14), Magic met3.2 (14) and via3.5 (56): a supply lane ended 0.25 um past its bus's centre, while the wide bus's two rows of via3 sat 0.3 um off it. Lanes now run over the whole width of their bus.

The first floorplan stacked the three logic stacks north of one another in a rectangular deep n-well and measured 31807 um2 with 10627 fF of wiring; the band and the deep n-well's upper arm brought it to 24138 um2 and 8822 fF.

## Open points

Both points that stood here when the layout was first drawn are closed: the wire loads left cells/, so LVS in signoff/hd_chan.toml compares the layout with cells/ itself (build/lvs/ and its copy script are gone), and the dead-time rows run on the merged extraction in CI (figures in the README).
