# Core results

## Whole core on the schematic

The core is three inverting stages in one loop closed by RF, with M5 driving OUT outside the loop, the bias block lna_bias and the CF bank lna_cfbank, all sized by `ketch::lna core` with its defaults and the arguments of design/lna.tcl. Stages 2 and 3 take their current from PMOS headers P3 and P4, mirrored from the diode PHR that the bias block sinks. Each header feeds a node (h2, h3) that a thin-oxide nmos capacitor holds at ground above 0.3 GHz, and the stage's load resistor (R2, R3) runs from that node to the drain. The header's noise and output resistance are therefore shunted, and the stage gain is gm times the rppd load. M5 is a replica of M4 at the same gate voltage and carries twice its fingers. Its load R5 runs straight to vdd, because a header in series with M5 would leave OUT without a DC level.

| cell | device | model | W / L (um), fingers | between | at tt |
|---|---|---|---|---|---|
| lna_stage1 | M1 | sg13_lv_nmos | 84 / 0.13, 42 | n1, in, vss | 4 mA, gm/ID 7.5 |
| lna_stage1 | M2, M2R | sg13_lv_pmos | 88 / 0.13, 44 and 4 / 0.13, 2 | n1, g2, vdd and pb | mirror of 22 from 0.195 mA |
| lna_stage1 | RF, RB, CC | rppd, rppd, cap_cmim | 1 x 1.67, 0.5 x 19.42, 30 x 30 | in to n3, pb to g2, in to g2 | 500 ohm, 10 kohm, 1.355 pF |
| lna_core | M3 | sg13_lv_nmos | 28 / 0.13, 14 | n2, n1, vss | 0.6 mA, gm/ID 10 |
| lna_core | M4, M5 | sg13_lv_nmos | 12 / 0.13, 6 and 20 / 0.13, 10 | n3 and out, n2, vss | 0.4 mA, gm/ID 8 |
| lna_core | PHR, P3, P4 | sg13_lv_pmos | 56, 336 and 224 / 0.26, 28, 168 and 112 | ph, h2 and h3 | 0.1, 0.6 and 0.4 mA, gm/ID 14 |
| lna_core | R2, R3, R5 | rppd | 1 x 0.76, 2 x 1.55, 4 x 3.70 | h2 to n2, h3 to n3, vdd to out | 266, 236 and 258 ohm |
| lna_core | C2, C3 | sg13_lv_nmos, gate on h2 and h3 | 220 and 248 / 4, 110 and 124 | to vss | 10.1 and 11.4 pF |
| lna_cfbank | C0_0 to C2_3, S0 to S2 | cap_cmim, sg13_lv_nmos | 2.26 x 2.26 units, 1, 2 and 4 of them; switches 2, 4 and 8 / 0.13 | in to vss | 8 fF a unit, code 0 with the notch off |
| lna_bias | beta multiplier, VGS/R cell, sinks, start-up | sg13_lv_nmos, sg13_lv_pmos, rppd | L 0.5 but the start-up pull-down | pb, ph | 0.195 and 0.100 mA out, 0.10 mA own |

Stage 1 takes 4 mA at tt, 1 mA more than the first sizing, because raising it improved noise and S11 at once (below). Every stage carries what its mirror delivers at each corner, so stage 1 takes 3.28 mA at ss and 4.67 mA at ff. The level of n1 is the VGS of M3 at gm/ID 10, where M3 loads n1 with 35 fF against 55 fF at gm/ID 12. R3 is found by the sizing so that the predicted input resistance at 0.3 GHz lies as far above Rs at ss (65.0 ohm) as below it at ff (34.9 ohm), and R5 so that the least predicted gain at ss is 20 dB, the gain target of 15 dB with the 5 dB of -gain_margin.

### Rows

`signoff run signoff/lna.toml` at commit a4629d6, after `make build`, simulated each row on the schematic of lna_top at its corners, with 200 fF on OUT and the 50 ohm source through an ideal DC block, as in every bench. The rows hold with that load. A heavier load lowers the gain at 3 GHz, because R5 and the load make a pole in the band (by hand, 258 ohm and 200 fF alone put it at 3.1 GHz). Its spec/values.csv gives:

| row | limit | tt | ss | ff | hot | aim |
|---|---|---|---|---|---|---|
| idd (mA at 1.2 V, greatest over the eight CF codes) | at most 9 | 6.081 | 5.536 | 6.584 | 7.128 | hot below 8.5, met |
| gain (dB, least over 0.3 to 3 GHz) | at least 14 | 23.00 | 20.10 | 25.40 | | above 16, met |
| s11 (dB, greatest over 0.3 to 3 GHz, notch off) | at most -10 | -17.14 | -11.98 | -13.50 | | below -12, missed at ss by 0.02 dB |
| nf (dB, greatest over 0.3 to 3 GHz) | at most 4.5 | 2.923 | 3.738 | 2.288 | | below 3.5 at ss, missed by 0.24 dB |
| startup (settled) | 1 | 1 | 1 | 1 | 1 | |
| stability_mu (least mu to 20 GHz, eight CF codes, with the 200 fF load inside the two-port) | at least 1 | 1.184 | 1.166 | 1.204 | 1.200 | |
| iip3, stretch (dBm, read at -30 dBm a tone, in compression) | above -15 | -28.34 | -28.74 | -28.27 | | missed |

For noise, `signoff sim signoff/lna.toml noise --schematic` stops with "the deck of bench noise never uses {f1}", because the stretch row nf_penalty sets f1 on the noise bench, so the nf figures are those of the whole run. The highest supply current is 1.17 times the tt figure, inside the 1.2 of the bias requirement.

Against the rows of the previous sizing (commit b76cd48), R3 moved from 333 to 236 ohm when it was placed between ss and ff rather than at 0.75 Rs at tt. The worst S11 moved from -11.90 dB at ff and 0.3 GHz to -11.98 dB at ss and 3 GHz, and the least gain and greatest NF at ss improved by 0.7 dB and 0.09 dB. The supply current rose by 0.4 to 0.6 mA, because the bias block is now sized to deliver its nominal currents with its leakage shunts in the prediction.

### Predictions against the schematic

The sizing predicts gain, noise figure, input impedance and S11 from a small-signal network of the whole core solved by `ketch::linear`, at tt, ss and ff and at 0.3, 1 and 3 GHz. Each device sits at the current that its mirror delivers from the bias block's own prediction at that corner, and takes gm, gds, cgg, cgd, the transcapacitance cdg - cgd, the thermal and flicker drain noise and the gate resistance from the tables at its own operating point. The drain junctions are 0.185 fF/um on nmos and 0.162 fF/um on pmos, and every resistor carries its own noise. The database keeps each point under core predict figures CORNER FREQUENCY (zin and gain as complex numbers, s11_db and nf_db), and the supply current under core predict idd_corners CORNER SUPPLY, at 1.2 V and at the corner's own supply.

`make` followed by `tclsh design/predictions.tcl` runs tests/cases/whole/points.sp on the emitted lna_top at each corner with the notch-off CF code and sets every stored figure against ngspice. The bounds are 10% on Re Zin, |gain|, F - 1 and the supply current, 15% on |S11| and 2 ohm on Im Zin. tests/whole.test (whole-match-1 and 2) runs the same script on its own build and fails on any miss that is not listed. At commit a4629d6 it gave, predicted against simulated:

| corner | GHz | Re Zin, ohm | Im Zin, ohm | \|gain\|, V/V | F - 1 | \|S11\| |
|---|---|---|---|---|---|---|
| tt | 0.3 | 46.78 / 47.23 | 14.18 / 13.36 | 26.92 / 26.86 | 0.926 / 0.960 | 0.1487 / 0.1390 |
| tt | 1 | 52.33 / 52.29 | 5.82 / 5.69 | 24.19 / 24.23 | 0.816 / 0.814 | 0.0612 / 0.0598 |
| tt | 3 | 61.75 / 62.38 | -8.51 / -7.17 | 13.85 / 14.12 | 0.925 / 0.907 | 0.1295 / 0.1270 |
| ss | 0.3 | 64.99 / 65.02 | 16.68 / 16.60 | 21.03 / 21.09 | 1.293 / 1.313 | 0.1930 / 0.1926 |
| ss | 1 | 71.09 / 71.18 | 2.52 / 3.36 | 18.67 / 18.72 | 1.183 / 1.177 | 0.1754 / 0.1769 |
| ss | 3 | 71.75 / 74.54 | -21.57 / -20.14 | 10.00 / 10.12 | 1.395 / 1.365 | 0.2477 / 0.2517 |
| ff | 0.3 | 34.91 / 35.33 | 12.06 / 10.75 | 32.92 / 32.99 | 0.648 / 0.694 | 0.2253 / 0.2115 |
| ff | 1 | 39.60 / 39.27 | 6.62 / 6.05 | 29.85 / 30.11 | 0.544 / 0.543 | 0.1372 / 0.1377 |
| ff | 3 | 51.21 / 50.32 | 0.11 / 0.95 | 18.06 / 18.61 | 0.600 / 0.587 | 0.0120 / 0.0100 |

The supply current is predicted at 6.125, 5.108 and 7.028 mA at tt, ss and ff on the corner's own supply, against 6.081, 5.068 and 6.990 mA simulated. Of the 48 figures, |S11| at ff and 3 GHz is the one outside its bound (20% high), and it stands in tests/whole.test as a listed miss. The match there lies within 1 ohm of Rs, so |S11| near 0.01 (-40 dB) is the difference of two nearly equal impedances, and the 0.9 ohm of error in Re Zin moves it by a fifth. Every other figure lies within 7%, and Im Zin within 1.4 ohm.

The previous predictions, at the nominal currents with one gamma of 1.3 and without transcapacitance or gate resistance, ran 10% high in gain and 10% low in Re Zin at tt, and put |S11| at 3 GHz at 0.62 of the simulated figure. Three changes brought them in. The bias block delivered 8 to 10% less than its prediction, because its leakage shunts took about a microampere each from the 9 uA beta multiplier, and the prediction now carries them from tables of their own. M2's output conductance at ss was read 17% high between the VDS columns 0.3 and 0.6 V, close to saturation, and the tables now hold VDS in 0.1 V steps from 0.3 to 0.9 V and at 1.26 V, the supply at ff. The noise, transcapacitance and gate resistance come from the model. At gm/ID 12, L 0.13 um, VDS 0.6 V and tt, the committed tables give sid / (4 k T gm) of 0.83 for the nmos and 1.34 for the pmos, against the 1.3 of the earlier noise model, and M1's 84 um carry 1.19 ohm of gate resistance.

tests/whole.test also keeps its earlier single-point checks at tt (whole-sim-1 to 5), each within a factor of 2, and gain and noise factor within 30%, the input resistance within 15% and the supply current within 20%.

### Design choices and what they cost

The loop gain moves with the corner. The input resistance at 0.3 GHz is predicted at 46.8, 65.0 and 34.9 ohm at tt, ss and ff, while at 3 GHz the loop's poles raise the resistance at every corner. The worst S11 is therefore at 0.3 GHz at ff and at 3 GHz at ss, and R3 is set between them, where the resistance at 0.3 GHz lies as far above Rs at ss as below it at ff. A mirror from the beta multiplier alone for the headers (`-share_ph 1`) was tried in the sizing and gave the same input resistance at ss (57.7 against 56.8 ohm predicted), because the rppd at ss and 85 C offsets the rise of the current, so the headers take the flat mix of the bias block.

The noise figure at ss and 3 GHz is set by stage 1. In the network at ss and 3 GHz, M1 and M2 give 1.0 of F - 1, stage 2 (M3 and R2) 0.35 and the output stage (M5 and R5) 0.23 in the first sizing at 3 mA. Trial sizings with more current in stage 2 (0.8 mA) or a higher stage-2 gain (-a2 2.2 to 2.4), each emitted and run through the op, ac, sp and noise benches with `ketch::bench::run` at tt, ss and ff from a script that is not kept, took NF at ss down by 0.2 to 0.3 dB, but loaded n1 and n2 and took S11 at ss to -10.0 to -10.6 dB. Stage 1 at 4 mA improved both (NF at ss 3.83 dB, S11 at ss -12.84 dB at the time), which is what the design takes. With the present R3 the later stages add 0.88 dB to the predicted NF at ss and 3 GHz. The remaining aims (NF 3.5 dB at ss, S11 -12 dB at ss) would need more stage-1 gm at the same input capacitance, which is the stage-1 noise work left in the ketch:core pending row.

The tran bench reads the two-tone figure at one level, -30 dBm available a tone at 1.0 and 1.01 GHz, as Pin + 10 log(fundamental / IM3) on the worse of its two sides. At that level the output is already compressed, so the -28.3 to -28.7 dBm of the Rows table are not the small-signal intercept, which the project has not measured. It is a stretch row, was not designed for, and stays listed as missed.

The coupling capacitor of current reuse would be 1.8 pF at a ratio of 8 to M2's gate load, which needs a 34.7 um plate, over the kit's 30 um limit of cap_cmim (Magic's generator refuses it). The sizing holds CC to the largest plate, 1.355 pF, and M2 keeps 0.86 of its gm as signal.

## Bias block

`ketch::bias::size` solves lna_bias from the gm/ID tables with each leakage shunt in the node it holds (MK1 at pd, MK2 at x, MK3 at pa, MK4 at z), MP4 and MN4 at their own drain levels, MN4's rise of VGS with its source at v(y) from the follower tables, and the start-up chain in the block's own current. The op decks of `ketch::bias::benches` give, for the cell sized with its defaults (ipb 0.1968 mA, iph 0.1 mA), simulated over predicted in mA:

| corner, supply | ipb | iph | own | iptat | ictat |
|---|---|---|---|---|---|
| tt, 1.2 V | 0.1970 / 0.1968 | 0.0989 / 0.1000 | 0.1007 / 0.1007 | 0.00898 / 0.00900 | 0.0280 / 0.0280 |
| ss, 1.14 V | 0.1682 / 0.1692 | 0.0840 / 0.0852 | 0.0896 / 0.0897 | 0.00917 / 0.00923 | 0.0254 / 0.0254 |
| ss, 1.2 V | 0.1811 / 0.1815 | 0.0906 / 0.0917 | 0.0958 / 0.0958 | 0.00939 / 0.00943 | 0.0264 / 0.0264 |
| ff, 1.2 V | 0.2110 / 0.2101 | 0.1078 / 0.1082 | 0.1035 / 0.1033 | 0.00767 / 0.00768 | 0.0299 / 0.0299 |
| ff, 1.26 V | 0.2205 / 0.2196 | 0.1129 / 0.1130 | 0.1046 / 0.1043 | 0.00788 / 0.00790 | 0.0299 / 0.0299 |
| hot, 1.14 V | 0.2129 / 0.2122 | 0.1042 / 0.1047 | 0.1022 / 0.1021 | 0.01326 / 0.01330 | 0.0248 / 0.0247 |
| hot, 1.2 V | 0.2220 / 0.2214 | 0.1091 / 0.1098 | 0.1035 / 0.1034 | 0.01356 / 0.01357 | 0.0248 / 0.0248 |

At ss and 1.14 V MP4 runs below its vdss (0.17 V of VDS against 0.28 V) and MN4 at 0.07 V, so MN3 carries a quarter less than MP3 and the level of x, which MN4's body effect raises by about 50 mV, sets the current. A prediction that takes MN3 at the cell's current put ictat 9% high there. The sinks MH1 and MH2 are drawn in fingers of 1.65 and 1.95 um, narrower than the tables' 2 um, and carry up to 3.4% less per um, which leaves iph up to 1.4% under its prediction. tests/bias.test bounds ipb and iph within 1.5% and own within 3% at every corner and supply (bias-sim-1).

The saturation margins of the sinks are predicted with 2 / (n gm/ID) + 2 UT, the EKV saturation voltage written with gm/ID, where n comes from the weak-inversion peak of gm/ID in the table. The sinks sit at gm/ID 12 to 23, where PSP's vdss lies 4 to 21% above the square law's 2 / (gm/ID) and 5 to 12% under the prediction, so every predicted margin lies under the simulated one (bias-margin-1).

## Stage 1

The wiring sections below, from Input wiring to Limits of the extraction, were made on the 3 mA stage 1 of commit bea1b65 (M1 104 um, M2 64 um) and have not been made again for the present 4 mA stage 1 (M1 84 um, M2 88 um). signoff's drc, lvs and pex pass on the present lna_stage1, whose area is 2353.5 um^2.

### Sized figures against ngspice

The sizing of stage 1 with its default options (`ketch::lna core`) is compared at one point each with a direct simulation of the sized devices, on the kit's models at mos_tt, res_typ and cap_typ at 27 C, and at mos_ss at the corner's own temperature for the saturation margins. The figures come from `tclsh tests/sized.test`, which leaves its decks and outputs in build/runs/test-sized-PID.

| figure | sized | ngspice | test window |
|---|---|---|---|
| M2 current with iref = 0.1946 mA into pb, n1 at 0.603 V | 4 mA | 3.9890 mA | 1% |
| VSG of M2R | 0.7833 V | 0.7827 V | 3 mV |
| unloaded gain of stage 1 at 200 MHz, n1 held through 1 MH | 12.98 | 12.60, phase 178.7 degrees | 5%, 5 degrees |
| RF, 1 um by 1.67 um | 500 ohm | 499.05 ohm | 0.3% |
| RB, 0.5 um by 19.42 um | 10 kohm | 10001.7 ohm | 0.1% |
| CC, 30.0 um square | 1.3548 pF | 1.3548 pF | -0.02% to 0.1% |
| vdsat of M1 at mos_ss, 2 / (gm/ID) against PSP's vdss | 0.2924 V | 0.2447 V | ratio 0.75 to 1.0 |
| vdsat of M2 at mos_ss | 0.4575 V | 0.3585 V | ratio 0.75 to 1.0 |

M2R's drain sits at its own VSG, 0.18 V above the drain of M2, so the reference is read from the pmos table at that drain voltage and M2's VGS, and comes out 7% above i1 over the finger ratio of 22. The unloaded gain puts cgd of M2 at the stage's own gain in M2's share of the input (0.70 at 12.6), while the input capacitance budget and the noise model still take the Miller factor -a1 of 3 (share 0.86). With the coupling capacitor held to the kit's 30 um plate, CC is 6.0 times M2's gate load rather than 8, so that difference no longer hides, and the gain computed with the factor of 3 read 13.95, 9.6% over ngspice. PSP's vdss takes velocity saturation and moderate inversion into account, so it comes out 16% (M1) and 22% (M2) under the square-law 2 / (gm/ID), and the predicted margins are on the safe side.

Each comparison fails on a copy of the package with a planted fault (tests/cases/planted/sized-*.patch): the reference read at M2's drain voltage, the gain without gds2, gm2 without its share, rppd without its end terms, cap_cmim without its perimeter, the margin with the sign of vdsat swapped and vdsat as 1 / (gm/ID).

### Input wiring

The input net of lna_stage1 (the gates of M1, the head of RF, the top plate of CC and the port in) is drawn as a bus between the two rows. The bus is Metal2 over its whole width with Metal3 and Metal4 above it, held 0.5 um back from the M1 row because the drains there are on n1 and carry the stage gain. Via arrays join the three metals along the whole length. The port label in is a square at the left end of the bus, where the input arrives and where an 8 by 8 via stack from Metal4 to TopMetal1 (4 by 4 TopVia1 cuts) reaches the top plate of CC. Each end of RF reaches Metal2 through its own two Via1 cuts and an array of 4 by 4 cuts beside the head, and the port n3 is labelled on the array at the tail.

With current reuse the input also reaches the gates of M2 through CC, on the net g2, which is drawn the same way. The arm of g2 along the gates of M2 is a bus of the same structure, with Metal3 and Metal4 held 0.5 um back from the M2 row, whose drains are also on n1. At its left end a stack of 10 by 10 cuts on every level from Metal2 to Metal5 (Via2, Via3 and Via4) meets a Metal5 tab as tall as the stack, which runs into the bottom plate of CC. The via arrays of the bus start 0.3 um clear of the stack, because the cut grids of two cells do not line up. The stacks of both plates of CC stand in one column, their right sides level, when they lie at least 1 um apart in height, so that CC stays as close to the rows as the wider stack allows.

The layout sets the bus width from its drawn length L, so that Metal2 of width W and Metal3 and Metal4 of width W - 0.5 um stay within 0.5 ohm end to end at 0.088 ohm per square:

W = (L / 0.5 + 2 x 0.5 / 0.088) / (3 / 0.088), rounded up to 0.05 um

Both buses take the width of the longer one. The width is found from trial cells, drawn again until the buses ask for the width they were drawn with, because a wider bus moves the rows apart and with them the stacks of CC, which can change the lengths. For lna_stage1 the input bus is 39.19 um long and 2.65 um wide, with 0.496 ohm end to end, and the g2 bus is 35.02 um long, with 0.443 ohm (Magic's log, `make layout`). The other 0.5 ohm of the 1 ohm budget is left for the vias, the short metal1 at the gates and, on g2, the plate of CC.

A ring of ptap on vss, 0.6 um wide, encloses the M1 row, its rail and the bus above it, 0.8 um away from the rail ends and from the bus. Its bottom side lies along the underside of the vss rail, and its metal1 joins the rail along that side and at both rail ends. The row keeps its own taps under the rail.

### Series resistance

Each figure is the resistance between the port node and a device terminal in the network of wire resistors that Magic extracts with `parasitics = "rc"`. `tclsh design/wires.tcl` reads build/signoff/lna/netlists/lna_stage1.spice, builds the nodal conductance matrix of the net with the port node as reference and solves it for every terminal that a device of the given model has on the net. The farthest gate of M1 is the greatest of its 52 gate terminals.

The terminals lie beyond the poly contacts of each device, which are part of the device as the kit's generators draw it. Magic gives a poly contact cut 15 ohm. Each gate finger of M1 has one cut (15.0 ohm), and each head of RF has three (5.0 ohm). The rppd model expects the extractor to add this contact resistance when postsim is set, and Magic's netlist sets it. The wiring column is the extracted figure less these contacts.

| path | before, extracted | after, extracted | device contacts | wiring before | wiring after |
|---|---|---|---|---|---|
| in to the farthest gate of M1 | 18.38 ohm | 15.61 ohm | 15.0 ohm | 3.38 ohm | 0.61 ohm |
| in to the nearest gate of M1 | 16.25 ohm | 15.38 ohm | 15.0 ohm | 1.25 ohm | 0.38 ohm |
| in to the RF head | 13.33 ohm | 5.69 ohm | 5.0 ohm | 8.33 ohm | 0.69 ohm |
| in to the top plate of CC | 34.60 ohm | 0.65 ohm | none | 34.60 ohm | 0.65 ohm |
| n3 to the RF tail | 9.53 ohm | 5.56 ohm | 5.0 ohm | 4.53 ohm | 0.56 ohm |

The figures after the change come from these commands on the present layout code:

```
make layout
signoff run signoff/lna.toml --only drc,lvs,pex
make wires
```

The figures before the change come from the layout code of commit 9fa3199 with the same sign-off configuration (`parasitics = "rc"` on lna_stage1):

```
git show 9fa3199:tcl/ketch/layout.tcl > tcl/ketch/layout.tcl
make layout
signoff run signoff/lna.toml --only drc,lvs,pex
make wires
git checkout tcl/ketch/layout.tcl
```

drc, lvs and pex pass on lna_stage1 both before and after. The area grows from 2287.5 to 2541.1 um^2.

The change to g2 described below leaves every figure of this table as it is, to the two decimals shown. The top plate of CC moves from 0.652 to 0.648 ohm, because CC now sits 0.89 um closer to the rows.

The hand checks below place Magic's port node at the centre of the label. The old label covered the whole 0.3 um arm, so the figures before are taken from the middle of the arm, about 18 um from its left end. Taken from the left end, where the port now is, the old arm alone was 37 um on 0.3 um Metal2, about 123 squares or 10.8 ohm, which is the figure of finding T5 (design review of the architecture, Later rounds).

### Series resistance of g2

The net g2 has no port, so its figures are taken from the terminal of CC on g2 (its bottom plate), which Magic places at the centre of the capacitor. `tclsh design/wires.tcl` solves the network of g2 with that node as reference for the 32 gate terminals of M2. The poly contact of each finger is 15.0 ohm, as on M1.

| path | before, extracted | after, extracted | device contacts | wiring before | wiring after |
|---|---|---|---|---|---|
| CC bottom plate to the farthest gate of M2 | 52.82 ohm | 15.81 ohm | 15.0 ohm | 37.82 ohm | 0.81 ohm |
| CC bottom plate to the nearest gate of M2 | 49.53 ohm | 15.62 ohm | 15.0 ohm | 34.53 ohm | 0.62 ohm |

The figures after the change come from the same three commands as above on the present layout code. The figures before come from the layout code of commit 96059e0, with the present design/wires.tcl:

```
git show 96059e0:tcl/ketch/layout.tcl > tcl/ketch/layout.tcl
make layout
signoff run signoff/lna.toml --only drc,lvs,pex
make wires
git checkout tcl/ketch/layout.tcl
```

drc, lvs and pex pass on lna_stage1 both before and after. The area goes from 2541.1 to 2512.6 um^2, because the two stacks of CC now share a column.

The wiring of g2 reaches the output through gm2 and is referred to the input by the signal transconductance, so it stands in series with the source as R (gm2 / gm_signal)^2. With gm2 = 15.1 mS and gm_signal = 40.6 mS at tt the factor is 0.138, and the 34.5 to 37.8 ohm of wiring before the change stood for about 5 ohm, about 0.1 on the noise factor, where NF at ss is the binding figure of the core (design review of the architecture, Later rounds, T10). The 0.62 to 0.81 ohm after the change stands for about 0.1 ohm, 0.002 on the noise factor.

### Hand check

The path before the change from in to the top plate of CC is counted by hand against the extracted 34.60 ohm, with the values of the kit's Magic extraction rules (ihp-sg13g2-extract.tech, typical corner).

| part | count | value | ohm |
|---|---|---|---|
| Metal2 arm, 0.3 um wide, from the label centre (x = -3.62 um) to the stack (x = -22.01 um) | 61.3 squares | 0.088 ohm per square | 5.39 |
| Via2, Via3 and Via4, one cut each | 3 cuts | 9 ohm a cut | 27.0 |
| TopVia1, one cut | 1 cut | 2.2 ohm a cut | 2.2 |
| TopMetal1 tab to the plate, 1.64 um wide | about 3 squares | 0.018 ohm per square | 0.05 |
| sum | | | 34.64 |

The sum is within 0.2% of the extraction. Metal2 at twice its sheet resistance would give 40.0 ohm, and the same check from the label centre to the RF head (43.4 squares of Metal2, 4.5 ohm for two Via1 cuts and 5.0 ohm of poly contacts, 13.32 ohm against 13.33 ohm extracted) agrees as closely.

The path before the change from the bottom plate of CC to the farthest gate of M2 is counted the same way against the extracted 52.82 ohm. The far gate segment is the last 16 fingers of M2, where the arm runs beside a metal1 strip over the gate contacts, 0.66 um tall, and the two carry the current side by side.

| part | count | value | ohm |
|---|---|---|---|
| Metal5 plate, from its centre to its edge (15.3 um along, 30.6 um across) | 0.5 squares | 0.088 ohm per square | 0.04 |
| Metal5 tab, 0.6 um wide, from the plate edge (x = -29.03 um) to the stack (x = -27.67 um) | 2.3 squares | 0.088 ohm per square | 0.20 |
| Via4, Via3 and Via2, one cut each | 3 cuts | 9 ohm a cut | 27.0 |
| Metal2 arm, 0.3 um wide, from the stack to the far gate segment (x = 0.69 um) | 94.5 squares | 0.088 ohm per square | 8.32 |
| far gate segment to the farthest gate (x = 8.42 um), the arm (25.8 squares, 2.27 ohm) beside the metal1 strip (11.7 squares at 0.110 ohm, 1.29 ohm) | 7.73 um | in parallel | 0.82 |
| poly contact of the gate finger | 1 cut | 15.0 ohm | 15.0 |
| sum | | | 51.38 |

The sum is 2.7% under the extraction. The count leaves out the row of 19 Via1 cuts that joins the arm to the strip (0.47 ohm for the whole row) and the crowding where the plate's current enters the 0.6 um tab. Twice the cut resistance would give about 79 ohm, and twice the sheet resistance of Metal2 about 60 ohm.

After the change the same count gives 0.66 to 0.84 ohm of wiring to the farthest gate against 0.81 ohm extracted: 0.04 ohm of plate, 0.02 ohm of tab (1.05 um at 4.52 um wide), 0.09 ohm for the 100 Via4 cuts, up to 0.18 ohm for the Via3 and Via2 arrays of the stack (none where the current stays on Metal4 and Metal3), 0.32 ohm for 25.52 um of the three strips (6.95 um of metal side by side), 0.07 ohm along the far segment with its metal1 and 0.11 ohm for the Via1 array of 80 cuts under it.

### Wiring capacitance of the input

The wiring capacitance of in by the net on the other side, from the same runs of `tclsh design/wires.tcl`, and in the last column with g2 drawn as a bus:

| other net | before | after | with the g2 bus |
|---|---|---|---|
| vss | 13.38 fF | 21.52 fF | 20.52 fF |
| n1 | 5.71 fF | 7.55 fF | 7.31 fF |
| g2 | 2.64 fF | 2.61 fF | 3.87 fF |
| pb | 1.53 fF | 0.68 fF | 0.68 fF |
| n3 | 0.04 fF | 0.19 fF | 0.19 fF |
| vdd and two floating pieces | 0.13 fF | 0.15 fF | 0.11 fF |
| total | 23.42 fF | 32.70 fF | 32.68 fF |

The change adds 9.3 fF to the 590 fF that the stage-1 input sees, most of it to vss from the wider Metal2 and the metal1 over the gate contacts. The 1.8 fF added to n1 lies across M1 from gate to drain and is multiplied by the stage-1 gain, which is 13.7 at 0.3 GHz with n1 unloaded (design review of the architecture, Later rounds, T1), so it stands for about 27 fF of open-loop input capacitance. Most of it comes from the Metal3 and Metal4 strips of the bus, which run 27 um along the Metal3 drain strap of M1 at 1.03 um. A trial build of a 2.8 um bus gave 7.55 fF to n1 with the strips and 6.16 fF without them (same commands). Another trial build with `businset 1.0` in tcl/ketch/layout.tcl and the same commands needed a 3.0 um bus and cut the coupling to n1 by only 0.35 fF, so the strips stay 0.5 um back. signoff's lna_stage1.wiring_fF for the whole cell goes from 91.3 to 102.7 fF, and to 110.2 fF with the g2 bus (`signoff run signoff/lna.toml`). The g2 bus takes 0.24 fF of in's coupling to n1 and 1.0 fF of its coupling to vss, and adds 1.26 fF between in and g2, which lies across CC.

### Wiring capacitance of g2

The wiring capacitance of g2 by the net on the other side, from the runs of `tclsh design/wires.tcl` given under Series resistance of g2:

| other net | before | after | added |
|---|---|---|---|
| vss | 14.14 fF | 19.20 fF | 5.06 fF |
| in | 2.61 fF | 3.87 fF | 1.26 fF |
| n1 | 3.40 fF | 4.48 fF | 1.08 fF |
| pb | 1.85 fF | 2.92 fF | 1.07 fF |
| vdd | 3.91 fF | 4.04 fF | 0.13 fF |
| floating piece net_n21_35_6_745 | 0.14 fF | 0.25 fF | 0.12 fF |
| total | 26.04 fF | 34.76 fF | 8.72 fF |

Because g2 follows in through CC, the 1.08 fF added to n1, which lies across M2 from gate to drain, is multiplied by the stage-1 gain like the coupling of in to n1 and stands for about 16 fF of open-loop input capacitance. The 6.4 fF added to vss, vdd, pb and the floating piece loads g2 against CC and reaches the input in series with CC, as about 6 fF. The 1.26 fF to in adds to CC.

### Limits of the extraction

- The kit's Magic rules give gate poly no sheet resistance, so the distributed resistance of each gate finger is not in the extracted netlist. Only the contact cut is.
- Magic gives Via1 to Via4 9 ohm a cut. The kit's LibreLane configuration uses 2 ohm for Via1 and 0.4 ohm for TopVia1, so the via parts of the figures above are likely pessimistic.
- The extracted network appears not to join a long, thin via bar evenly along its length. In a trial build with the metal1 over the M1 gate contacts stopped 0.6 um above them, and the Via1 bar with it, the figure to the farthest gate rose by 1.5 ohm, where the metal1 removed accounts for about 0.06 ohm by hand. The metal1 therefore stays as wide as the bus.
- The figures depend on where the label is. lna_top must bring the input to the left end of the bus.
- Two floating pieces (net_n18_35_0_82 and net_n21_35_6_745 in the netlist after the change) sit beside the bodies of RF and RB, both before and after the change.
- Magic places the terminal of each plate of CC at the centre of the capacitor, so the g2 figures include the Metal5 plate from its centre to its edge (0.04 ohm by hand). The signal current of the plate is spread over its whole area, so this part is pessimistic.
- The g2 bus is sized by the rule of the input bus, and nothing in signoff limits the wiring of g2 as a whole. Only `make wires` measures it, so a change that moves CC or lengthens the M2 row is checked only by reading that figure.
- The two stacks of CC share a column only while they lie at least 1 um apart in height. Otherwise the bottom-plate stack goes left of the other, which adds about 4.5 um of g2 bus, about 0.06 ohm by hand.
