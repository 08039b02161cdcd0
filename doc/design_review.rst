Design review
=============

The plan of the LNA was read against its requirements before design work, and the faults found are kept here with their failing case, severity, fix and the test or run that covers each. Where the part is not built yet, the last column names the work that will cover it, and the item stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Stage 1 with a PMOS header: M1 and M2 need about 1.13 V of VGS for 90 mS from 4 mA, which leaves 0.07 V for the header at 1.2 V and 0.01 V at 1.14 V, so the header sits in triode.
     - high
     - Stage 1 has no header and M2 is the mirrored source. Tables hold VDS of 0.05, 0.1 and 0.2 V. Sizing refuses any stack with less than 50 mV of saturation margin at ss and 1.14 V.
     - tests/table.test (the added VDS columns), tests/core.test (sizing at ss and 1.14 V refuses a short margin); the op bench's device report when the op bench exists.
   * - R2
     - The PSP cgg leaves out the overlap terms, so fT read 83 GHz instead of 24 GHz and stage 1 put about 1 pF on the input (S11 of -6 dB at 3 GHz).
     - high
     - Tables carry cgg with cgsol and cgdol. The input node has a 0.6 pF budget and NF is predicted at 0.3, 1 and 3 GHz at tt and ss.
     - tests/table.test (fT against the model's fug and against an AC current-gain run at one point), tests/core.test (input capacitance from the widths).
   * - R3
     - Three CR sections with corners at f1 lead by 55 degrees at 3f1 and a pole at 18 f1 takes back 9.5, so the residue is about 0.72 and rejection about 4.6 dB.
     - high
     - The A1 network is chosen by a study against the main path's complex transfer, with 5% and 5 degrees at 3f1 as its target, first proved on an ideal-element bench.
     - Not built yet: the ideal-element network bench and the notch prediction test, with the A1 path (ketch:notch in signoff/pending).
   * - R4
     - A1 at 0.6 mA gives at most 13.9 mS against the 18.8 mS that the main path drives into 200 fF at 3 GHz, so rejection is capped near 9 to 12 dB.
     - high
     - A1 taps N2 beside M5 and its output device is sized from the cancellation current, with a 1.6 mA budget.
     - Not built yet: the rejection row at f1 = 1 GHz and verify's A1 gain at 3f1, with the A1 path (cell:lna_a1 in signoff/pending).
   * - R5
     - A constant-gm bias rises 1.3 to 1.4 times from tt to mos_ff with res_bcs at 85 C, which takes a 7.8 mA design to 10.3 to 11 mA.
     - high
     - The hot corner is locked for the idd and startup rows, the tt budget is 7.5 mA and the bias mixes rising and falling currents.
     - The idd row at all four corners on the schematic of lna_top (greatest 7.13 mA at hot, 1.17 times tt; Core results, Rows), tests/bias.test (bias-corner-1 simulates the block's output at ss, ff and hot within 1.2 times tt, bias-limits-1 to 7 the sizing's spread bound), tests/whole.test (whole-idd-1 to 4, the sizing's bound on the supply current at every corner). Not built yet: the row after extraction.
   * - R6
     - Doubling RF cannot fail the gain row, and a larger RF raises the loop gain so that S11 may pass at mid-band.
     - high
     - The patch acts on the database after sizing; the gain entry is a listed miss; the S11 entry names its failing frequency; verify's input-resistance check gets an entry.
     - Not built yet: fault entries rf_doubled_s11 and rf_doubled_gain in the work "Core drawn whole and signed off after extraction", and rf_doubled_rin with ketch::verify.
   * - R7
     - A start-up rule that compares with the run's own final value prints settled = 1 for a bias that stays at zero current.
     - high
     - The bench compares with its operating-point current and requires the bias reference above half its operating value.
     - The startup row at all four corners on the schematic, tests/whole.test (whole-startup-2: the start-up branch removed from a copy, which is sized and emitted again, prints settled = 0 at tt, ss, ff and hot; whole-startup-1: the real design prints 1), tests/bench.test (the bench method on hand circuits, a probe at 0.49 and 0.51 of its floor and of its operating value), tests/bias.test (bias-zero-1 and 2). At hot the copy without the branch starts by itself in the transient, and 0 comes from the operating-point checks alone.
   * - R8
     - With the LSB unit halved, recalibration keeps the error within 0.75 LSB, so the rejection row may still pass.
     - medium
     - The entry stays as a listed miss where it passes, and verify's 25% check of the one-LSB phasor step gets its own entry.
     - Not built yet: fault entries lsb_halved and lsb_halved_step, with the A1 banks and ketch::verify.
   * - R9
     - The designer's emit line named only ac, noise, sp and tran, so op, cal and startup had no bench.
     - medium
     - Emit writes every bench that signoff/lna.toml names.
     - ``ketch::emit`` defines and writes every bench that the configuration names (``ketch::bench::standard``), tests/scripts.test (scripts-3.1 to 3.5: each deck named by [[bench]] is in benches/ and in the build after the sizing script, and a missing one fails), and signoff's rebuilt check on benches/*.sp.
   * - R10
     - 5.4 pF of MIM decoupling on a stage-1 header dropped gm at 0.3 GHz from 90 to 48 mS and gain from 15 to 9.6 dB.
     - high
     - Stage 1 has no header, and the remaining headers use thin-oxide MOS capacitors with MIM above.
     - The gain and nf rows over 0.3 to 3 GHz on the schematic (least gain 20.1 dB and greatest NF 3.74 dB, both at ss; Core results, Rows), with h2 and h3 held by thin-oxide nmos capacitors of 10.1 and 11.4 pF sized for an admittance five times that of R2 and R3 at 0.3 GHz, tests/whole.test (whole-decap-1 to 3). Not built yet: the rows after extraction.
   * - R11
     - 40 samples at 3 f1 with 32 codes took 24 minutes on two cores, and the whole CI run about 81.
     - high
     - Codes are applied with alter, the short search takes at most 14 steps, S11 uses ten points a setting, and the transient calibration and 40-sample verify run in the main job.
     - doc/runtime.md, each part as it is built.
   * - R12
     - A 50 ohm port to ground at an input that sits near 0.55 V draws 11 mA and collapses the bias.
     - medium
     - Every bench reaches the input through an ideal DC block.
     - tests/bench.test (bench-dcblock-1 and 2: every element on in, and the sp bench's output port, is a capacitor, caught by a planted fault), and the s11 and op rows at every corner on the schematic. The sp bench does not print its operating point.
   * - R13
     - M1 and M2 are of opposite types and cannot share an interdigitated row.
     - low
     - M1 is drawn in its own row between dummy fingers, and M2 is interdigitated with its mirror reference M2R, with a dummy finger at each end.
     - signoff lvs on lna_stage1, and the layout test that reads the rows.

Second review
-------------

Four cases were raised by reading the plan. None of the parts they concern is built yet, so each was worked by the shortest calculation that shows it: ideal transfer functions in complex arithmetic, ideal-element ngspice decks, and the kit's corner libraries for the passive spread and for gm at fixed current. Rejection below is the specification's figure, which includes the change of gain at f1. Each case holds for the plan, and each stands in signoff/pending until the part is built and the covering test runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The pole at X follows only the band bits. With three sections at f1 and the lag pole at 2.1 f1 set for band centre, the best code at the top of a 1.9:1 band leaves kA(3f1) = 0.77 and 14.6 dB of rejection, and 15.0 dB at the bottom. The kit's RC spread alone detunes X at band centre to 18.8 dB at ss and 18.3 dB at ff. With X on the common code the same edges reach 36.7 dB.
     - high
     - Every time constant that sets A1's phase at 3f1, the pole at X included, is switched by the common code. The band bits switch only resistors that scale all of them together.
     - Not built yet: a notch sizing test at each band's edges and centre at the RC factors of ss and ff (0.806 and 1.219), and the cal bench at band edges.
   * - S2
     - RC at ss is 1.22 times typical and at ff 0.81 times (rppd 0.9 and 1.1 with its temperature terms, cap_cmim 0.9 and 1.1). A 1.78:1 band then needs 2.69:1 of code, and 32 steps of 2% span 1.848:1, not 1.9:1. At f1 = 560 MHz and ss the code runs out at 15.0 dB of rejection, and 1 GHz at ss gives 14.8 dB.
     - high
     - The band count and code step are sized so that each band's code range covers its f1 range times the RC spread with two codes to spare at each end, and notch sizing refuses a plan that does not. Calibration may try the neighbouring band.
     - Not built yet: a notch sizing test on the code at every band edge at ss and ff with a range one code short that must fail, and the cal bench at 560 MHz at ss.
   * - S3
     - A beta-multiplier reference without its start-up branch lands in the zero-current state in a plain .op (1 pA in an ideal deck). The start-up rule then compares the dead run with a dead operating point and prints settled = 1, and the idd row, a maximum only, passes too.
     - high
     - settled = 1 also requires the operating-point reference current above half the sized value held in the design database.
     - Not built yet: the startup bench on a copy without the start-up branch, with a plain .op and with the zero state forced, both expecting 0, and the ideal deck at 0.49 and 0.51 of the sized value.
   * - S4
     - A1's extra inversion gives k a factor gm_X R_X. At fixed current the kit's curves move gm 1.07 to 1.17 times at ff and 0.86 to 0.96 at ss, and rppd 0.90 and 1.11 times, so k moves by 4 to 6%. Rejection with 5 degrees of phase error stays at 22.0 to 23.8 dB, but the move takes the whole 5% amplitude budget meant for the match of M5 to the A1 output device.
     - medium
     - The gain at X is a ratio of like parts: gm_X comes from a constant-gm branch set by the same rppd unit as R_X. Notch sizing refuses a network whose k moves by more than 2% over the corners.
     - Not built yet: verify's A1 gain at 3f1 at ss and ff within 3%.

Third review
------------

The third round followed the first landing of stage 1. It drew on an independent simulation of the landed stage 1 closed first by an ideal stand-in and then by a transistor-level stage 2 and 3, on a comparison of the gm/ID lookup with direct operating points, and on a reading of the changed plan against the requirements. Its fixes are in the architecture (Core sizing, Notch sizing, Start-up, Benches and Budgets).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - Stage 1 with n1 unloaded has a gain of 13.7 at 0.3 GHz, so its open-loop input capacitance is 1.12 pF against the 0.43 pF predicted for the devices with a Miller factor of 3. S11 passed at tt only because the loop's phase lag cancels much of it.
     - high
     - The sizing predicts the input admittance from A(jw) with the poles at n1, N2 and N3 and the real stage gains, and limits the predicted S11 (under -11 dB at 0.3, 1 and 3 GHz, tt, ss and ff, every CF code) instead of a capacitance.
     - In part: the sizing predicts S11, gain, NF and Rin from a small-signal network of the whole core (``ketch::core::network`` solved by ``ketch::linear``) and refuses a predicted S11 over -11 dB at any CF code. tests/whole.test compares it with ngspice on the emitted schematic at tt (whole-sim-1 to 5: gain and noise factor within 30%, Rin within 15%, \|S11\| at 3 GHz within a factor of 2, the model reading 0.130 against 0.127), whole-match-1 and 2 compare every stored prediction at tt, ss and ff with ngspice, and tests/linear.test the solver with ngspice on a three-stage loop. Open: stage 1 is still picked by the fixed input-capacitance budget with a Miller factor of 3 (ketch:core in signoff/pending), and verify's Rin and S11 at 3 GHz (ketch:verify).
   * - T2
     - PMOS diode loads tied to the input level drew 0.17 and 0.21 mA in stage 3 and M5 at ss and 2.37 and 2.96 mA at ff. At ss the simulated core gave S11 of -6.3 dB, gain of 11.0 dB and NF of 4.6 dB, and at ff 9.02 mA for the core alone.
     - high
     - Stages 2 and 3 and M5 take mirrored currents from the bias block.
     - Stages 2 and 3 take their current from PMOS headers mirrored from the bias block into decoupled nodes, and M5 follows M4 at the same gate voltage. The idd, gain, s11 and nf rows at tt, ss, ff and hot on the schematic (Core results, Rows). Not built yet: the rows after extraction.
   * - T3
     - With the source removed, a charge kick at the input rang at 2.1 to 3.3 GHz with a damping ratio of 0.47 to 0.59, and 0.35 with more loop gain. The 50 ohm rows cannot see it, because the loop gain with 50 ohm is below one.
     - medium
     - mu_min of at least 1 over 10 MHz to 20 GHz and an open-input damping ratio of at least 0.3, as rows of the project's own configuration at every corner and CF code.
     - In part: the sp bench's second sweep prints mu_min over the eight CF codes, and the project row stability_mu is met on the schematic at every corner (least 1.166 at ss). Not built yet: the stability bench and the row stability_damping (lna:spec:stability_damping in signoff/pending).
   * - T4
     - Linear interpolation in L gave fT up to 46% and ID/W up to 24% away from direct operating points between the columns 0.13 and 0.26 um, while on a column every figure agreed within 2%.
     - medium
     - The default tables hold nine L columns from 0.13 to 0.52 um, at most 1.22 apart. Between columns VGS is interpolated linearly in log L and ID/W, fT, gm/gds, Cgg/W, Cgd/W and gds/W in log against log L, and a lookup between columns more than 1.25 apart is refused. Lookups on a column are unchanged. Over both devices, three corners, VDS 0.3 to 0.9 V and the gm/ID range of the sizing, the worst errors against direct operating points fell from 29% to 3.4% in ID/W, 10% to 3.2% in gm/ID and 55% to 6.3% in fT (``tclsh design/lookup_accuracy.tcl``). The drain noise, transcapacitance and gate resistance columns are interpolated the same way, with worst errors over the same points of 3.1% in sid_w, 5.9% in sfl_w, 5.6% in cdg_w and 0.04% in rgw.
     - tests/table.test: table-offgrid-sg13_lv_nmos and table-offgrid-sg13_lv_pmos (off-grid points at tt and ss against direct operating points), table-lookup-L, table-lookup-both and table-lookup-logvgs (the arithmetic by hand), table-lookup-span (the refusal just inside and just past 1.25).
   * - T5
     - The input of lna_stage1 ran 37 um on 0.3 um Metal2, about 120 squares or 12 ohm in series with the 50 ohm source, close to 1 dB of NF, and extraction without wire resistance did not show it.
     - high
     - lna_stage1 is extracted with parasitics = "rc". The input is drawn as a bus of Metal2 to Metal4 between the rows, its width set from its length for 0.5 ohm end to end, with via arrays at the RF ends and a via stack to CC. A ptap ring on vss closes round M1. The wiring from in to the farthest gate of M1 is 0.61 ohm and from n3 to the RF tail 0.56 ohm, beyond the kit's own contacts (doc/results.md, from ``make wires`` after ``signoff run``). g2, which carries the input from the bottom plate of CC to the gates of M2, is drawn as a bus of the same rule with a stack of 10 by 10 cuts on every level to the plate, and has 0.81 ohm of wiring to the farthest gate of M2 where it had 37.8 ohm.
     - pex with parasitics = "rc" on lna_stage1 in signoff, tests/layout.test (layout-6.1 to layout-6.7, layout-7.1), tests/pex.test for the reader of the extracted netlist (pex-3.1 to pex-3.6 for a net measured from a device terminal), and the hand count of squares in doc/results.md. Not built yet: the nf row after extraction, with the noise bench.
   * - T6
     - If the band bits switch R_X by 1.78 times a band while gm_X comes from a fixed constant-gm resistor, k = gm_X R_X moves by the same ratio, and the residue near 0.78 leaves about 4 dB of rejection in two of the three bands that the rows test.
     - high
     - The band bits switch the constant-gm resistor with identical segments, or R_X stays fixed and the band ratio at X is taken in capacitance. The 2% check on k covers every band.
     - Not built yet: a notch sizing test of k in every band at tt, ss and ff, with the A1 path (ketch:notch and cell:lna_a1 in signoff/pending).
   * - T7
     - At 7.5 mA and 1.2 times that at hot the budget sat exactly at 9 mA without the stage at X (about 0.4 mA at tt and 0.5 mA at hot), which put hot near 9.5 mA.
     - high
     - The budget holds the stage at X and totals 7.0 mA at tt. The sizing re-derives it from the devices and fails above 8.7 mA at any corner.
     - ``ketch::lna core`` prints the supply current at tt, ss, ff and hot, at 1.2 V and at each corner's own supply, summed from the operating point that the bias block's delivered currents set, and fails above -idd_max (8.7 mA) at 1.2 V, naming the corner that draws the most (tests/whole.test, whole-idd-1 to 5). The idd row at hot on the schematic gives 7.13 mA without A1, against 7.16 mA predicted. Not built yet: A1's share of the table.
   * - T8
     - An ideal DC block starts uncharged and holds the input near 0 V for milliseconds through about 600 ohm, so a correct design printed settled = 0. A constant-gm branch stuck at zero draws under 5% of the total and passed the supply-current test.
     - medium
     - The start-up bench uses a 100 pF coupling capacitor, and the operating-point current of every self-biased cell must be above half its sized value.
     - The startup bench couples the source through 100 pF and requires each self-biased cell of the bias block (the VGS/R cell through v(y), the beta multiplier through the drop across R1) above half its sized value, tests/whole.test (whole-startup-2), tests/bench.test (the floors just past and just inside). Not built yet: the constant-gm branch of the stage at X, with A1.
   * - T9
     - S11 runs over 129 settings, not 97, and the mu sweep and the stability bench had no line in the time budget, which took CI past 60 minutes on two cores.
     - medium
     - mu and damping run over the eight CF codes with en_a1 low and high, and the budget was redrawn to 60 minutes with 3 minutes of margin.
     - doc/runtime.md, measured as each bench is built.
   * - T10
     - A simulated core on the landed stage 1 with mirrored currents met S11, gain, current and mu at tt, ss and ff but reached NF of 4.77 dB at tt and 6.12 dB at ss (3 GHz). Its current sources had about the gm of the devices they loaded, and a resistor that halved the stage-1 gain doubled the weight of stage 2's noise.
     - high
     - The sizing predicts every stage's noise at ss and 3 GHz, current sources included, holds the later stages under 0.5 dB together, keeps stage-1 gain high and raises stage-1 current first.
     - In part: the sizing predicts every stage's noise from the network and prints what stages 2 and 3 and the output stage add. The nf row is met on the schematic (3.74 dB at ss), but the later stages take 0.88 dB of the predicted 3.79 dB at ss and 3 GHz, over the 0.5 dB of the fix. Four trial sizings that gave stage 2 more current or gain took NF at ss down by 0.2 to 0.3 dB and S11 at ss to -10.0 to -10.6 dB (Core results, Design choices), and stage-1 current was raised to 4 mA instead. Open in ketch:core (signoff/pending), with the nf row after extraction and verify's NF at ss and 3 GHz.

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - U3
     - The sizing predicted and guarded S11 at tt and ss while the first whole core's worst S11 was -11.9 dB at ff and 0.3 GHz, where the loop gain is highest. With the predictions at the delivered currents, R3 at its tt target of 0.75 Rs would have taken ff near -10.3 dB.
     - medium
     - S11, Rin and gain are predicted at tt, ss and ff, every CF code is guarded by -s11_max at all three, and R3 is placed so that the predicted Rin at 0.3 GHz lies as far above Rs at ss as below it at ff (65.0 and 34.9 ohm). On the schematic the worst S11 is -11.98 dB at ss and 3 GHz, and -13.50 dB at ff.
     - tests/whole.test: whole-r3-1 (the two resistances about Rs), whole-cf-6 (a code poor at ff alone loses the pick), whole-s11-1 and 2 (the bound names the worst code), whole-match-1 and 2 (Rin and S11 at ff against ngspice within 10% and 15%); the s11 row at ff on the schematic (Core results, Rows). Not built yet: the row after extraction.
   * - U6
     - The predictions took every stage at its nominal current and stage 1 at 4 mA at every corner, while the bias block delivered 8 to 9% less and stage 1 carried 3.05 mA at ss. One gamma of 1.3 over-counted the nmos and under-counted M2, flicker noise was missing, and the network had no transcapacitance or gate resistance. Gain came out 10% high, Re Zin 10% low and \|S11\| at 3 GHz 0.62 of the simulated figure at tt.
     - medium
     - The bias block's prediction carries its leakage shunts and start-up chain from tables of their own, and the core's operating point at each corner takes the currents it delivers, with stage 1 following the M2R mirror. The tables hold PSP's sid, sfl, cdg with overlap and rg, VDS in 0.1 V steps up to 1.26 V, and the network takes each device's own figures. At tt, ss and ff and 0.3, 1 and 3 GHz, 47 of 48 predicted figures lie within their bounds of the simulated ones (Core results, Predictions against the schematic).
     - tests/whole.test: whole-match-1 and 2 (``tclsh design/predictions.tcl`` on the test's build, with one listed miss), whole-network-1 and 2 (each element on its own nodes with the table's figures), whole-idd-1 to 5; tests/bias.test (the bias prediction with its shunts against the op decks at every corner and supply); tests/linear.test (linear-device-1 and 2, one sg13_lv_nmos against ngspice ac and noise); tests/table.test (the new columns against operating points, an AC run and a noise run).
