# Small-signal network solver

The core's predictions of gain, noise figure and S11 come from a nodal solve of the whole loop rather than from closed-form stage equations, so that the Miller term of stage 1, the poles at n1, N2 and N3 and the real stage gains all enter at each frequency. `ketch::linear` builds the complex nodal admittance matrix of a network and solves it by Gaussian elimination with partial pivoting. A network is a Tcl list of elements and each call works on one frequency.

## Elements

| element | meaning |
|---|---|
| `g NAME A B SIEMENS` | conductance between nodes A and B |
| `c NAME A B FARADS` | capacitor between A and B |
| `gm NAME OUTP OUTN CTRLP CTRLN SIEMENS` | current SIEMENS x (V(CTRLP) - V(CTRLN)) flows out of OUTP into the element and from it into OUTN, as in a SPICE G element |
| `noise NAME A B DENSITY` | noise current between A and B, one-sided, in A^2/Hz |

Node 0 is ground. Other nodes are positive integers or names of letters, digits and _ that start with a letter or _. Element names start with a letter and may also hold dots, and each is used once. Values are plain numbers of zero or more (SPICE suffixes such as 1p are refused). A noise element adds nothing to the signal solution. Every node, a noise element's included, must have a path to ground, so a node that only a noise source touches is refused as floating.

Two helpers return element lists. `ketch::linear::mos NAME D G S GM GDS CGG CGD ?GAMMA T?` gives cgs = cgg - cgd from gate to source (the tables' cgg holds cgd once), cgd from gate to drain, the transconductance, gds and the channel noise 4 k T gamma gm. A capacitor whose ends meet, such as cgd of a diode-connected device, is left out. `ketch::linear::resistor NAME A B OHMS ?T?` gives the conductance and 4 k T / R. GAMMA defaults to 1.3 and T to 300.15 K (27 C), so a device at the slow corner must be given 358.15 K. Body transconductance and junction capacitance are not in the helper and are added by the caller as elements.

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

tests/linear.test compares each procedure with hand figures (an RC divider, S11 of 100 ohm and of a capacitor, a matched attenuator at 290 K and at 85 C, a common-source stage with and without cgd, a shunt-feedback amplifier, a gyrator that needs pivoting) and compares zin, gain and NF of a three-stage loop with ngspice ac and noise analyses at 0.3, 1 and 3 GHz (`tclsh tests/linear.test -match linear-spice-1`, within 1e-6 relative and 1e-4 dB).
