# Finger merging for the extracted channel

Magic extracts one device a finger, so the drawn hd_chan would reach ngspice as about 1,300 instances against about 95 in its schematic, and every whole-circuit run would slow down by five to six times. The netlist that we simulate is therefore Magic's capacitance-only extraction with its parallel fingers merged by layout/merge_fingers.py (`make extract` writes build/extracted/hd_chan_merged.spice), given to signoff as the cell's `extracted`.

## What is merged

Two MOS devices are merged when they have the same model, the same l, the same gate and body nets and the same pair of drain and source nets in either order. Each group becomes one device:

| Parameter | Merged value |
| --- | --- |
| nf | sum of the fingers' nf (1 where absent), times m |
| w | sum of w, times m |
| ad, pd | sum of the areas and perimeters that sit on the merged drain net |
| as, ps | the same on the merged source net |
| l, model, nets | those of the group |

Parallel fingers alternate drain and source, so a finger's ad is added to whichever net is its drain in that line, not to the merged ad. The merged device takes the two nets in name order (out before vneg) as drain and source, and keeps the name of its first finger in natural order, so the output does not depend on the order of the input lines and never reuses the name of a kept element. No m is written. A group whose fingers differ in width per finger is still merged, with a note on stderr, because the model would then bin it by the mean width.

Every other line inside the subcircuit is kept as it was written: capacitors, resistors, diodes and any subcircuit whose model is not a FET. The subcircuit line keeps its ports and their order, the input's comments are kept, and a first comment names the script and the input file. Numbers are written with 12 significant digits, so the same input gives the same bytes.

## Refused input

The script stops with `merge_fingers: error:`, exit 1, and leaves no output file (an older one is deleted so that nothing simulates a stale netlist) when it meets any of these:

- a missing input file, no .subckt, no .ends, a second .subckt, or a control line or element outside the subcircuit;
- a FET without four nets, a parameter that is not key=value, a parameter with no merge rule (anything but w, l, nf, m, ad, as, pd, ps), or a missing w, l, ad, as, pd or ps;
- a number that does not parse, or an nf or m that is not a whole count;
- a continuation line that follows no element.

Continuation lines are joined to the line they continue.

## Magic's format

We learned the format from a scratch cell (scratch_inv under build/merge_scratch, not committed): three g5v0d10v5 devices from Magic's own generator (an NMOS of 4 x 5 um at l = 0.5, an NMOS of 2 x 5 um at l = 1 in parallel with it, a PMOS of 4 x 5 um), each in its generator guard ring tied to its source, wired on met1 and met2 by a gdstk script. In batch mode the generator must be given a box first (`box 0 0 0 0`), otherwise it stops with "Box tool must be present".

`signoff extract build/merge_scratch/scratch.toml scratch_inv` wrote lines such as

    X2 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5

with lowercase names, values in um and um2, no nf and no m, one device a finger, and capacitors as `Cw0 in out 2.51584e-15`. An inner strip shared by two fingers is split between them (0.725 um2 each for a 0.29 x 5 um strip), and an outer strip goes whole to its finger (1.45 um2), so the merged sums equal the drawn diffusion on each net.

## Scratch check

The runs below were made on 2026-12-23. The ngspice decks are build/merge_scratch/sim/*.sp, with the kit's combined library at tt and one thread.

| Step | Result |
| --- | --- |
| `python3 layout/merge_fingers.py` on the scratch extraction | devices in 10, devices out 3, capacitors kept 6, total capacitance 21.5362 fF |
| merged NMOS, l = 0.5 | w = 20, nf = 4, ad = 2.9, as = 4.35, pd = 21.16, ps = 31.74 (out, vss) |
| `signoff run build/merge_scratch/scratch.toml --only lvs,pex` with `extracted` set to the merged netlist | lvs pass (3 devices and 4 ports match, port order as configured), pex pass (21.54 fF), SIGNOFF PARTIAL |
| ngspice DC at tt, out held at 0.9 V, in from 0 to 1.8 V | i(Vout) equal to 7 digits at every step (2.33063 mA at in = 1.8 V) |
| ngspice AC at tt, capacitance at out | 30.222 fF unmerged against 30.228 fF merged at in = 0.9 V, 29.586 against 29.597 fF at in = 0 |

The same lvs and pex run on Magic's own netlist (before `extracted` was set) also passed with 21.54 fF. The two DC runs took 3.9 s and 4.2 s of user time, almost all of it the kit's library.

## At ss and ff

The scratch check was made at tt, where the corner's threshold shift is zero. At ss and ff the kit's g5v0d10v5 models scale that shift with the instance width: in the kit's combined library the shift is multiplied by factors in w and l*w (um) besides l, which come to 0.979 for a 10 um NMOS finger against 0.956 for the merged output NMOS of 3000 um, and 1.034 for a 10 um PMOS finger against 1.009 for the merged output PMOS of 9200 um, all at l = 0.5. So a merged device takes the shift of its whole width rather than that of its fingers (10 um in the output stage): it runs slightly fast at ss and slightly slow at ff. The slow-corner isolation figures move most.
