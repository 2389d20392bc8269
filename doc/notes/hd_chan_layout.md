# hd_chan layout notes

## Design

hd_chan is drawn flat by layout/hd_chan.py, which places gdstk rectangles from the size table at its top (w, l and nf as the schematics give them) and checks that the rows of every 10 um device hold exactly its fingers. `make layout` writes build/layout/hd_chan.gds. The pad side is south and the core side north.

- The output PMOS (920 fingers in 8 rows of 115) is in the west and the output NMOS (300 fingers in 8 rows of 38 or 37) in the east, each in its own guard ring: an n tap at pvdd around the PMOS and a p tap at vneg around the NMOS.
- The driver's last stages sit between the arrays. pdrv4p (2 rows of 15) and pdrv4n (8) face the PMOS across the pg trunk, ndrv4p (10) and ndrv4n (5) face the NMOS across the ng trunk, and a supply trunk runs between the two columns. pdrv4p and ndrv4p are on the arrays' 12 um row grid, and pdrv4n and ndrv4n sit 1 um below it to make room for pdrv4n's guard ring under pdrv4p's well. Every output row's gate bar runs straight into its trunk, so the two trunks are the whole pg and ng straps, apart from the lanes up to the gate-sense inverters.
- The logic is one band north of the arrays. From west to east it holds the 1.8 V inverters of both shifters, the grounded stack (the 0..PVDD latches of both shifters and the DVDD detector), the latch stack (the VNEG latches and output inverters of both shifters, the hold latch and the off-or-hold gate) and the driver's first stages (off inverter, gate sense, NAND, NOR, stages 1 to 3), which sit over the driver columns.

Each latch pair and each gate-sense pair is two strips side by side in the same orientation, source to the west: Xupp1/2, Xupn1/2, Xdnp1/2, Xdnn+Xdns, Xoutp/Xoutbp, Xoutn/Xoutbn, Xholdp1/2, Xholdn+Xholds, Xsenpp/Xsennp and Xsenpn/Xsennn.

## Wells

- The substrate is gnd. The grounded stack's NMOS (Xupn1 and Xupn2 of both shifters, Xdetn, Xdetinvn) and the 1.8 V NMOS sit in it, with p taps on the gnd rail. A gnd ring of p tap, 0.7 um outside the deep n-well's edge, surrounds the deep n-well, and its met1 joins the grounded stack's gnd rail.
- Every NMOS at vneg is in one isolated p-well: a deep n-well over the arrays, the driver columns and an upper arm that holds the latch and driver stacks. Its n-well ring runs from 0.4 um outside to 1.03 um inside the deep n-well's edge and carries an n tap ring.
- The n tap ring reaches pvdd on every side through a ring of met2, met3 and met4, 2 um wide, with via1 along its whole length. via4 joins that ring to the pvdd met5 plane on the west side above the met5 split, on the north side west of the arm and at the foot of the arm's west side. Elsewhere the met5 above it is out or vneg. met4 stops where the logic buses cross the arm's west side. Taking the ring as a line with the kit's sheet resistances (0.125 ohm per square for met1 and met2, 0.047 for met3 and met4), the farthest point, on the east side level with the met5 split, is 1.2 ohm from the nearest via4. The same estimate gives 43 ohm for the earlier drawing, where only the tap ring's met1 ran round and via stacks tied it on the west side.
- The PMOS at pvdd sit in n-wells inside the deep n-well. The output PMOS well takes in pdrv4p and merges with the ring. ndrv4p has an n-well of its own, 2 um from pdrv4p's. The arm's n-well holds the P rows of the latch and driver stacks and merges with the ring on the west, north and east. The grounded stack's PMOS have theirs 7.4 um from the deep n-well. The pfet_01v8 sit in an n-well at dvdd, 2.4 um outside HVI and 3.3 um from the grounded stack's n-well.
- Each output array and each of pdrv4p, pdrv4n, ndrv4p and ndrv4n has its own guard ring (n tap at pvdd round a PMOS, p tap at vneg round an NMOS) and a tap strip under every row. pdrv4n's ring lies 0.6 um below pdrv4p's well.
- The isolated p-well has vneg tap strips along the output PMOS well, along its south edge between the arrays and along the south edge of the arm. Each is joined to the NMOS ring or to pdrv4n's ring.
- Each logic stack has its n tap and p tap strips between its P and N rows. In the grounded and 1.8 V stacks an n tap ring closes round the P row beyond its track channel. The arm's n-well is tapped on its other three sides by the deep n-well's n tap ring, and the N rows of the latch and driver stacks by the arm's vneg strip beyond their channel.
- A p tap must lie at least 0.76 um from an n tap or from a p diffusion in an n-well (diff/tap.20 in Magic's rules for 5 V devices), which sets where the vneg strips sit.

The longest distance from any point of a diffusion to the nearest tap of its own well was measured on build/layout/hd_chan.gds by a short script (KLayout's Python module, points on a 0.1 um grid). The distances across the well edges are taken from the script's coordinates.

| Diffusions | Well and taps | Longest to a tap | Across the well edge |
| --- | --- | --- | --- |
| Output PMOS | pvdd n-well, guard ring and row strips | 5.8 um | the deep n-well's n tap ring (west, south, north), a vneg strip 0.4 um beyond the east edge, the arm's vneg strip 0.3 um beyond the north edge under the arm |
| pdrv4p | output PMOS well, own n ring | 5.8 um | pdrv4n's p ring 0.6 um below, the arm's vneg strip 1.2 um above, 2.0 um of p-well to ndrv4p's well |
| ndrv4p | own pvdd n-well, n ring | 4.4 um | the output NMOS's p ring 2.9 um east, the arm's vneg strip 1.2 um north, 2.0 um of p-well to pdrv4p's well |
| Latch and driver P rows | arm n-well, the stacks' n strips and the n tap ring | 9.8 um | the stacks' vneg strips 0.4 um south |
| Grounded stack P row | own pvdd n-well, n ring | 1.8 um | its gnd strip 0.4 um south, the gnd ring 6.3 um east |
| 1.8 V P row | dvdd n-well, n ring | 1.3 um | its gnd strip 0.4 um south, the grounded stack's n-well 3.3 um east |
| Output NMOS | isolated p-well, guard ring and row strips | 5.8 um | the deep n-well's n-well ring 0.36 um (south) to 0.76 um (north) beyond the p ring, ndrv4p's well 2.9 um west |
| pdrv4n | isolated p-well, own p ring | 3.7 um | pdrv4p's well 0.6 um north, the output PMOS well 3.0 um west behind a vneg strip |
| ndrv4n | isolated p-well, own p ring | 2.5 um | ndrv4p's well 12.6 um north |
| Latch and driver N rows | isolated p-well, the stacks' p strips and the arm's strip | 10.4 um | the arm's n-well beyond the stacks' strips, the output PMOS, pdrv4p and ndrv4p wells beyond the arm's strip |
| Grounded and 1.8 V N rows | substrate, gnd strips and the gnd ring | 3.4 um | their own stacks' n-wells beyond the strips |

## Straps and current density

Each output row carries four met2 stripes over its fingers (source, drain, source, drain from the south), with every source and drain column of met1 (0.37 um) tied to its own two stripes. Vertical straps of met3 and met4 together (4.6 um, 0.4 um apart) alternate source and drain across each array and take the stripes through via2. Above the straps, met5 is split at y = 47.2 um, which halves the current any strap carries: out takes the southern half across the whole width, pvdd the northern half over the PMOS and the pdrv4p and ndrv4p rows, vneg the northern half over the NMOS and the pdrv4n and ndrv4n rows. The supply trunk between the driver columns reaches met5 through via stacks.

The design current is the filter current at its peak, 45 mA DC and 12 mA of ripple, 57 mA. The dead-time diode current is the same inductor current in the body diodes, so it uses the out straps and then the body tap strips of the arrays, each of which has via1 along its length into the source stripe.

| Section | Layer | Width | Current | Density | Limit |
| --- | --- | --- | --- | --- | --- |
| out, south edge | met5 | 163.6 um | 57 mA | 0.35 mA/um | 2.3 mA/um |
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

All runs on 24 December 2026, the machine's date, against cells/ as it stood that day (Xsenpn and Xsennp at w = 3.8).

| Command | Result |
| --- | --- |
| `make extract` | 1364 devices (1003 pfet_g5v0d10v5, 353 nfet_g5v0d10v5, 4 pfet_01v8, 4 nfet_01v8) merged to 86, 372 capacitors, 9119 fF in all |
| `signoff run signoff/hd_chan.toml --only drc,lvs,pex -j 1` | drc pass (KLayout deck and Magic's full rules, no violation, 35 s), lvs pass (86 devices and 7 ports match), pex pass; hd_chan.area_um2 = 24281 (163.6 x 148.4 um), hd_chan.wiring_fF = 9119 |
| `patch -p1 < tests/layout/faults/latch_wrong_side.patch`, `make layout` and `signoff run signoff/hd_chan.toml --only lvs -j 1` in a copy of the tree outside the repository | the patch applies without offset, and lvs fails with mid and midb of both shifters unmatched |

The faults group of signoff was not run.

Magic's wiring capacitance, summed over each net's capacitors in build/extracted/hd_chan.spice:

| Net | Extracted | Schematic estimate | Largest parts |
| --- | --- | --- | --- |
| out | 4315 fF | 500 fF | to pvdd 2812, vneg 906, pg 448, ng 148 |
| pg | 1223 fF | 300 fF | to pvdd 709, out 448 |
| ng | 438 fF | 150 fF | to vneg 242, out 148 |
| pvdd | 6979 fF | none | to out 2812, gnd 2301 (deep n-well and pvdd ring to the substrate and the gnd ring), vneg 1004, pg 709 |
| vneg | 2250 fF | none | to pvdd 1004, out 906, ng 242 |

Most of pg and ng is the coupling of each gate finger to the contacted source and drain columns beside it, about 1.3 fF a finger. In test builds, taking the met2 off the gate bars saved 146 fF on pg and narrowing the met1 columns from 0.37 um to 0.23 um changed it by less than 10 fF, so we kept the wide columns and took the met2 off the bars except where a bar crosses its guard ring. out couples to pvdd and vneg through the interleaved columns, stripes and straps of both arrays, whereas the estimate counted only a strap to the pad. The drains' junction capacitance is in the devices' ad and as, not in these figures.

Against the drawing before the guard rings, pvdd gained 148 fF to gnd and 67 fF to out. The pvdd ring runs over the gnd ring and, south of the met5 split, under the out plane.

The image doc/hd_chan_layout.png was made by `make layout-plot` from this GDS.

## DRC failures and fixes

These were found with the kit's KLayout deck (one thread) and Magic's full rules run directly on the GDS while drawing, before the first signoff run. LVS matched at every signoff run.

- KLayout m1.1 and m1.2, 84 markers on the output rows: each column's met1 ran the full length of its licons and merged with the met1 gate bar, which would have shorted every gate to its source and drain. The column's mcons and met1 now stop at 9.5 um, 0.25 um short of the bar.
- KLayout nsdm.1, 10 markers: the deep n-well ring's n tap implant lay 0.14 um from the PMOS guard ring's implant (0.38 um needed). The deep n-well edge moved 0.29 um out.
- KLayout m1.2, 8 markers in the 1.8 V inverters: with L = 0.15 um and 0.6 um source and drain columns, a gate's via pad came 0.13 um from the next column's stub. Strips with L under 0.5 um now have 0.65 um columns.
- KLayout m1.6, 2 markers: the met1 of a series node that joins nothing (a 0.5 um wide strip) was 0.067 um2 against 0.083 um2. Column met1 is now at least 0.4 um long.
- KLayout via.2, 10 markers: a rail's evenly spaced via1 fell inside a lane's via stack. Rail via1s now skip the lanes.
- Magic licon.8a, 32 markers: the poly pads of the 1.8 V gates overlapped their contacts by only 0.05 um towards the diffusion. The pads now overlap by 0.08 um both ways.
- After the logic moved into one band, KLayout via3.4_a (14), Magic met3.2 (14) and via3.5 (56): a supply lane ended 0.25 um past its bus's centre, while the wide bus's two rows of via3 sat 0.3 um off it. Lanes now run over the whole width of their bus.

The first floorplan stacked the three logic stacks north of one another in a rectangular deep n-well and measured 31807 um2 with 10627 fF of wiring; the band and the deep n-well's upper arm brought it to 24138 um2 and 8822 fF. The guard rings of the driver's last stages, the pvdd and gnd rings and the vneg strips then took it to 24281 um2 and 9119 fF.

## Open points

Both points that stood here when the layout was first drawn are closed: the wire loads left cells/, so LVS in signoff/hd_chan.toml compares the layout with cells/ itself (build/lvs/ and its copy script are gone), and the dead-time rows run on the merged extraction in CI (figures in the README).
