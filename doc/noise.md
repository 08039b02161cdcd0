# Stage-1 noise in an ideal loop

The sizing predicts the noise figure of the whole loop from stage 1 alone. `tclsh design/noise_study.tcl` sizes stage 1 with the defaults in build/noise, closes lna_stage1 in the loop that the noise model assumes and compares the loop's noise factor with the prediction at 0.3, 1 and 3 GHz at tt and ss. The slow corner is mos_ss with res_wcs and cap_wcs at 1.14 V and 85 C. Both the source and the devices are at the corner's temperature, as in the model, so the ss figures are not referred to a 290 K source as the nf row is.

## Testbench

Only the devices of lna_stage1 and the 50 ohm source are noisy. The other parts are ideal, because the model counts the noise of stage 1 alone.

| part | stands for | value |
|---|---|---|
| eloop, rloop | stages 2 and 3 | gain a0 / a1 = 4 behind Ro3 = 150 ohm |
| rload | the load that sets the stage-1 gain to a1 | 92.8 ohm at tt, 106.7 ohm at ss |
| cinput | pad, wiring and the CF bank at its largest code | 160 fF |
| iref | the bias block | 0.1968 mA |
| cblock | the DC block of the port | 1 F |

rload is found from two runs at 0.3 GHz, with 1 / gain taken as linear in 1 / load, and the stage gain then reads 3.000 and the loop gain 12.00 at both corners. The loop sets the input's DC level, so that M1 carries what the mirror gives M2 (3.00 mA at tt and 2.88 mA at ss, where the sizing takes 3 mA at both, because the reference is held at its typical value).

Two more benches give the figures through which the channel noise is referred to the input. The first holds n1 at its DC level and gives the input transconductance G and the input admittance Y, with RF and Ro3 to an AC ground. The second biases M1 and M2 alone at the loop's operating point and gives gamma as S_id / (4 k T gm) from PSP's channel noise. With these the channel term of each device is gamma gm |1 + Rs Y|^2 / (|G|^2 Rs), which matches the channel share of the loop to four decimals at every point.

## Results

| corner | frequency | NF predicted | NF simulated | Re Zin | parallel resistance |
|---|---|---|---|---|---|
| tt | 0.3 GHz | 2.819 dB | 2.652 dB | 49.62 ohm | 49.73 ohm |
| tt | 1 GHz | 2.866 dB | 2.387 dB | 48.88 ohm | 49.66 ohm |
| tt | 3 GHz | 3.260 dB | 2.457 dB | 43.41 ohm | 49.15 ohm |
| ss | 0.3 GHz | 2.987 dB | 2.837 dB | 53.02 ohm | 53.13 ohm |
| ss | 1 GHz | 3.034 dB | 2.600 dB | 52.23 ohm | 53.06 ohm |
| ss | 3 GHz | 3.430 dB | 2.678 dB | 46.31 ohm | 52.54 ohm |

At ss the parallel resistance is 5% high, because RF as drawn is about 543 ohm on res_wcs at 85 C. The model holds RF at 500 ohm at both corners.

At ss and 3 GHz, where the sizing takes its objective, the model gives F - 1 = 1.203 and the loop 0.853. The steps below are taken in the order listed, each on the M1 and M2 terms left by the one before.

| term | model | loop | F - 1 |
|---|---|---|---|
| gamma of M1 | 1.3 | 0.671 | -0.348 |
| gamma of M2 | 1.3 | 1.427 | +0.037 |
| gm of M1 and M2, from the stage current | 25.26 and 13.26 mS | 24.66 and 13.08 mS | -0.014 |
| input transconductance G | 37.06 mS | 37.09 mS | -0.001 |
| input capacitance in the bracket | 577 fF | 360 fF | -0.093 |
| shunt term in the bracket | 1 + Rs / RF = 1.100 | 1 + Rs Re Y = 1.076 | -0.027 |
| induced gate noise of M1 and M2 | none | 0.069 and 0.048 | +0.117 |
| gate resistance and flicker noise | none | 0.010 and 0.013 | +0.023 |
| RF | Rs / RF = 0.100 | 0.057 | -0.043 |
| RB, M2R and CC | 0.005 | 0.005 | 0.000 |

The model's input capacitance holds the Miller term cgd a1 of M1 and, through CC, of M2. That term belongs in the input match. The channel noise of a drain is referred to the input through the admittance seen with n1 held, which has no Miller term, so the model's reactive part of the bracket is 2.6 times too large. With Ro3 between RF and the ideal source, the loop gives Rs RF / (RF + Ro3)^2 for RF, where the model takes Rs / RF, and the shunt term falls to 1 + Rs / (RF + Ro3) in the same way.

At 0.3 GHz three terms that the model leaves out grow. CC (1.3 pF) no longer holds g2 firmly to the input, so the noise of RB, and of M2R through RB, moves the gate of M2 and gives 0.042 and 0.008 of F - 1 at tt, against 0.005 for RB at 3 GHz. The flicker noise of M2 gives 0.088.
