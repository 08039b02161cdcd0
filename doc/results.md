# Stage-1 wiring results

The input net of lna_stage1 (the gates of M1, the head of RF, the top plate of CC and the port in) is drawn as a bus between the two rows. The bus is Metal2 over its whole width with Metal3 and Metal4 above it, held 0.5 um back from the M1 row because the drains there are on n1 and carry the stage gain. Via arrays join the three metals along the whole length. The port label in is a square at the left end of the bus, where the input arrives and where an 8 by 8 via stack from Metal4 to TopMetal1 (4 by 4 TopVia1 cuts) reaches the top plate of CC. Each end of RF reaches Metal2 through its own two Via1 cuts and an array of 4 by 4 cuts beside the head, and the port n3 is labelled on the array at the tail.

The layout sets the bus width from its drawn length L, so that Metal2 of width W and Metal3 and Metal4 of width W - 0.5 um stay within 0.5 ohm end to end at 0.088 ohm per square:

W = (L / 0.5 + 2 x 0.5 / 0.088) / (3 / 0.088), rounded up to 0.05 um

For lna_stage1 the bus is 39.19 um long and 2.65 um wide, with 0.496 ohm end to end (Magic's log, `make layout`). The other 0.5 ohm of the 1 ohm budget is left for the vias and the short metal1 at the gates.

A ring of ptap on vss, 0.6 um wide, encloses the M1 row, its rail and the bus above it, 0.8 um away from the rail ends and from the bus. Its bottom side lies along the underside of the vss rail, and its metal1 joins the rail along that side and at both rail ends. The row keeps its own taps under the rail.

## Series resistance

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

The hand checks below place Magic's port node at the centre of the label. The old label covered the whole 0.3 um arm, so the figures before are taken from the middle of the arm, about 18 um from its left end. Taken from the left end, where the port now is, the old arm alone was 37 um on 0.3 um Metal2, about 123 squares or 10.8 ohm, which is the figure of finding T5 (design review of the architecture, Later rounds).

## Hand check

The path before the change from in to the top plate of CC is counted by hand against the extracted 34.60 ohm, with the values of the kit's Magic extraction rules (ihp-sg13g2-extract.tech, typical corner).

| part | count | value | ohm |
|---|---|---|---|
| Metal2 arm, 0.3 um wide, from the label centre (x = -3.62 um) to the stack (x = -22.01 um) | 61.3 squares | 0.088 ohm per square | 5.39 |
| Via2, Via3 and Via4, one cut each | 3 cuts | 9 ohm a cut | 27.0 |
| TopVia1, one cut | 1 cut | 2.2 ohm a cut | 2.2 |
| TopMetal1 tab to the plate, 1.64 um wide | about 3 squares | 0.018 ohm per square | 0.05 |
| sum | | | 34.64 |

The sum is within 0.2% of the extraction. Metal2 at twice its sheet resistance would give 40.0 ohm, and the same check from the label centre to the RF head (43.4 squares of Metal2, 4.5 ohm for two Via1 cuts and 5.0 ohm of poly contacts, 13.32 ohm against 13.33 ohm extracted) agrees as closely.

## Wiring capacitance of the input

The wiring capacitance of in by the net on the other side, from the same runs of `tclsh design/wires.tcl`:

| other net | before | after |
|---|---|---|
| vss | 13.38 fF | 21.52 fF |
| n1 | 5.71 fF | 7.55 fF |
| g2 | 2.64 fF | 2.61 fF |
| pb | 1.53 fF | 0.68 fF |
| n3 | 0.04 fF | 0.19 fF |
| vdd and two floating pieces | 0.13 fF | 0.15 fF |
| total | 23.42 fF | 32.70 fF |

The change adds 9.3 fF to the 590 fF that the stage-1 input sees, most of it to vss from the wider Metal2 and the metal1 over the gate contacts. The 1.8 fF added to n1 lies across M1 from gate to drain and is multiplied by the stage-1 gain, which is 13.7 at 0.3 GHz with n1 unloaded (design review of the architecture, Later rounds, T1), so it stands for about 27 fF of open-loop input capacitance. Most of it comes from the Metal3 and Metal4 strips of the bus, which run 27 um along the Metal3 drain strap of M1 at 1.03 um. A trial build of a 2.8 um bus gave 7.55 fF to n1 with the strips and 6.16 fF without them (same commands). Another trial build with `businset 1.0` in tcl/ketch/layout.tcl and the same commands needed a 3.0 um bus and cut the coupling to n1 by only 0.35 fF, so the strips stay 0.5 um back. signoff's lna_stage1.wiring_fF for the whole cell goes from 91.3 to 102.7 fF.

## Limits of the extraction

- The kit's Magic rules give gate poly no sheet resistance, so the distributed resistance of each gate finger is not in the extracted netlist. Only the contact cut is.
- Magic gives Via1 to Via4 9 ohm a cut. The kit's LibreLane configuration uses 2 ohm for Via1 and 0.4 ohm for TopVia1, so the via parts of the figures above are likely pessimistic.
- The extracted network appears not to join a long, thin via bar evenly along its length. In a trial build with the metal1 over the M1 gate contacts stopped 0.6 um above them, and the Via1 bar with it, the figure to the farthest gate rose by 1.5 ohm, where the metal1 removed accounts for about 0.06 ohm by hand. The metal1 therefore stays as wide as the bus.
- The figures depend on where the label is. lna_top must bring the input to the left end of the bus.
- Two floating pieces (net_n18_35_0_82 and net_n21_35_6_745 in the netlist after the change) sit beside the bodies of RF and RB, both before and after the change.
- The net g2 also carries the input signal to M2 in current reuse. It still reaches the bottom plate of CC through one cut a level from Metal2 to Metal5 and runs on a 0.3 um arm, and it has no port label, so design/wires.tcl does not measure it.
