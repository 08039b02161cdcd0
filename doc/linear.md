# Small-signal network solver

The core's predictions of gain, noise figure and S11 come from a nodal solve of the whole loop rather than from closed-form stage equations, so that the Miller term of stage 1, the poles at n1, N2 and N3 and the real stage gains all enter at each frequency. `ketch::linear` builds the complex nodal admittance matrix of a network and solves it by Gaussian elimination with partial pivoting. A network is a Tcl list of elements and each call works on one frequency.

## Elements

| element | meaning |
|---|---|
| `g NAME A B SIEMENS` | conductance between nodes A and B |
| `c NAME A B FARADS` | capacitor between A and B |
| `gm NAME OUTP OUTN CTRLP CTRLN SIEMENS` | current SIEMENS x (V(CTRLP) - V(CTRLN)) flows out of OUTP into the element and from it into OUTN, as in a SPICE G element |
| `cm NAME OUTP OUTN CTRLP CTRLN FARADS` | current j 2 pi f FARADS x (V(CTRLP) - V(CTRLN)) in the same sense as `gm` |
| `noise NAME A B DENSITY` | noise current between A and B, one-sided, in A^2/Hz |
| `flicker NAME A B DENSITY` | noise current between A and B of DENSITY / f, DENSITY being the one-sided density at 1 Hz in A^2 |

Node 0 is ground. Other nodes are positive integers or names of letters, digits and _ that start with a letter or _. Element names start with a letter and may also hold dots, and each is used once. Values are plain finite numbers (SPICE suffixes such as 1p are refused) of zero or more, except that of `cm`, which may be negative because a transcapacitance can be. Noise and flicker elements add nothing to the signal solution. `port` evaluates a flicker element at the frequency of the call and refuses one of nonzero density at 0 Hz. Every node, a noise element's included, must have a path to ground, so a node that only a noise source touches is refused as floating.

## Devices

`ketch::linear::transistor NAME D G S FIGURES` returns the element list of a MOS device from a dict of its small-signal figures at its operating point, in the form the gm/ID tables hold them.

| key | meaning | if absent |
|---|---|---|
| gm | transconductance, S | required |
| gds | output conductance, S | required |
| cgg | gate capacitance, F, holding cgd once | required |
| cgd | gate-drain capacitance, F | required |
| cdg | drain-gate transcapacitance, F, overlap included as in cgd | cgd |
| sid | thermal drain noise density, A^2/Hz | 4 k t gamma gm |
| sfl | flicker drain noise density at 1 Hz, A^2 | no flicker |
| rg | gate resistance, ohm | 0 |
| gamma | channel noise factor, refused together with sid | 1.3 |
| t | temperature of the channel noise and of rg, K | 300.15 |

The device is placed as follows.

| element | nodes | value |
|---|---|---|
| NAME.rg, NAME.rg.n | G to the internal gate | 1 / rg and 4 k t / rg |
| NAME.cgs | gate to S | cgg - cgd |
| NAME.cgd | gate to D | cgd |
| NAME.gm | D to S, driven by gate to S | gm |
| NAME.cm | D to S, driven by gate to S | cgd - cdg |
| NAME.gds | D to S | gds |
| NAME.id | D to S | sid |
| NAME.flicker | D to S | sfl |

With rg above zero, every gate element hangs on an internal gate node named from NAME with each dot turned into _ and _gate appended (M1 gives M1_gate), and a terminal of that name is refused. Without rg the gate elements sit on G. The capacitance matrix is not reciprocal. The drain current takes -j omega cdg V(gate) where the gate current takes -j omega cgd V(D), and NAME.cm supplies the difference, so it is left out where cdg equals cgd. A capacitor whose ends meet, such as cgd of a diode-connected device without rg, is left out. Body transconductance and the drain junction are not in the procedure and are added by the caller as elements.

`ketch::linear::mos NAME D G S GM GDS CGG CGD ?GAMMA T?` is `transistor` with gm, gds, cgg, cgd and, where given, gamma and t. `ketch::linear::resistor NAME A B OHMS ?T?` gives the conductance and 4 k T / R. T defaults to 300.15 K (27 C) in both, so a device at the slow corner must be given 358.15 K.

## Procedures

`ketch::linear::solve NETWORK FREQ INJECT` returns a dict of node voltages for 1 A driven from ground into INJECT. `ketch::linear::port NETWORK FREQ IN OUT RS` drives IN from a 1 V source behind a noiseless RS and returns a dict.

| key | value |
|---|---|
| zin | the network's own impedance at IN without RS, {Inf 0.0} where the input draws no current |
| yin | the same as an admittance |
| s11, s11_db | reflection referred to RS (-Inf dB at an exact match) |
| gain, gain_db | V(OUT) / V(IN) |
| nf_db | noise figure with the source at 290 K |
| noise | each noise element's share of F - 1 |

Complex values are {re im} pairs, and `add`, `subtract`, `multiply`, `divide`, `magnitude`, `phase` (degrees) and `decibels` in the same namespace work on them. The noise figure is 10 log10(1 + sum of |Z|^2 DENSITY / (4 k 290 RS |V(OUT)|^2)), where Z is the transimpedance from a noise element's node pair to OUT with RS in place. One right-hand side is solved for each distinct node pair, and the sources are taken as uncorrelated. The noise densities are whatever the caller gives, so devices at 85 C are noisier while the reference stays at 290 K.

A pivot of 1e-13 times the largest admittance in the matrix or less counts as zero, and the call then fails with a message that names the frequency and a node without a determined voltage. A node held only by an admittance 13 decades below the largest one in the network is refused for that reason. Capacitors alone hold no node at 0 Hz.

## Checks

tests/linear.test compares each procedure with hand figures (an RC divider, S11 of 100 ohm and of a capacitor, a matched attenuator at 290 K and at 85 C, a common-source stage with and without cgd, a shunt-feedback amplifier, a gyrator that needs pivoting, a transcapacitance of either sign, flicker noise at two frequencies). The elements of `transistor` are checked in circuits where their nodes matter: a common-source stage on 10 ohm of degeneration for the gain -gm RL / (1 + gm RD + gds (RL + RD)), the shares of channel noise, flicker noise and both resistors, a transcapacitance and a drain junction capacitor, and a stage whose input impedance, gain and rg noise share rg / RS depend on rg lying ahead of cgs, cgd and gm. A three-stage loop is compared with ngspice ac and noise analyses at 0.3, 1 and 3 GHz (`tclsh tests/linear.test -match linear-spice-1`, within 1e-6 relative and 1e-4 dB).

### A device against ngspice

`linear-device-1` and `linear-device-2` take one sg13_lv_nmos (W 8 um, L 0.13 um, ng 4, mos_tt, 27 C, vgs = vds = 0.6 V, source and bulk grounded), print its operating point in ngspice and build the network of `transistor` from it, the overlap capacitances added as the tables hold them (cgg + cgsol + cgdol, cgd + cgdol and cdg + cgdol) and the drain junction cjd added as a capacitor to ground.

| figure | value |
|---|---|
| gm | 1.7030 mS |
| gds | 95.33 uS |
| cgg, cgsol, cgdol | 2.954 fF, 3.865 fF, 3.651 fF |
| cgd, cdg | 0.0250 fF, 0.9951 fF |
| cjd | 1.479 fF |
| rg | 12.524 ohm |
| sid | 2.296e-23 A^2/Hz |
| sfl | 3.270e-16 A^2 |

The four Y-parameters, gate and drain as ports, agree with an ngspice ac analysis of the device at 1 and 3 GHz within 1e-3 of each real and imaginary part, which the test requires. Two parts differ by more than 4e-6.

| part | 1 GHz | 3 GHz | cause |
|---|---|---|---|
| Re Y11 | 3.6e-4 | 4.0e-5 | gate leakage, 2e-11 S, which the network does not hold |
| Im Y22 | 3.4e-4 | 3.4e-4 | the network puts cgd (0.0250 fF) on the drain where the device has cdd (0.0232 fF) |

Im Y21 is -30.594 uS at 1 GHz in both. Of this, -29.19 uS is -omega (cdg + cgdol) and the rest is gm acting through rg and the gate capacitance. The transcapacitance in the opposite sense would give -18.40 uS and none at all -24.50 uS. The real part of the gate impedance with the drain AC-grounded is 12.53 ohm in ngspice, so rg is in the device's circuit. The short-circuit drain noise current, with the gate behind a noiseless 50 ohm, agrees with ngspice's noise analysis within 1e-3 at 1 MHz and at 1 GHz (2e-8 and 3.5e-6 relative, 3.2e-5 at 3 GHz). At 1 MHz it is 3.505e-22 A^2/Hz, mostly flicker noise, and at 1 GHz 2.389e-23 A^2/Hz, of which the noise of rg is 2.5%.
