# TIA

The TIA is the baseband transimpedance amplifier of the four-path notch filter: a fully differential recycling folded cascode with RF and a feedback capacitor Cf from each output back to its input, a small C1 across the inputs and C2 across the outputs. Its schematic is design/tia/tia.sch with the input array design/tia/tia_pair.sch and the symbol design/tia/tia.sym. Every size in both schematics is written by `bin/casmire size tia` and installed with `make sizing-install`; design/tia/sizing.tcl holds the sizes, the predicted terminal voltages of every MOS at every locked corner and the predicted figures.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| inp, inn | input | Baseband input, DC level set through RF by the outputs |
| outp, outn | output | Output, common mode held at VCM |
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | Substrate and ground |
| iref | input | 20 uA reference current into the block |

## Circuit

| Group | Devices | Function |
| --- | --- | --- |
| Input array | xpair (tia_pair: M1a, M1b on inp, M2a, M2b on inn) | NMOS halves. The direct halves M1a, M2a share the tail Mta, the mirrored halves M1b, M2b the tail Mtb. |
| Recycling mirrors | M3b, M3a, M4b, M4a, Mcb1, Mcb2 | PMOS 1:3 mirrors. M1b feeds M3b through the cascode Mcb1, and M3a copies it into the folding node x2; M2b, Mcb2, M4b and M4a do the same for x1. |
| Cascodes | Mc1, Mc2 (PMOS), Mn1, Mn2 (NMOS) | Fold the branch currents to the outputs |
| Sinks | Mk1, Mk2 | Output sinks, all under common-mode control |
| Reference and tails | Mr, Mta, Mtb | iref into the diode Mr, mirrored into the two tails |
| VCM and vbnc | Mpv, Mv, Mps, Mbn, Rv | Copies of iref from Mpv and Mps feed the replica input half Mv (VCM) and the replica NMOS cascode Mbn (vbnc), both standing on Rv (node vr) |
| PMOS cascode bias | Mb1, Mq1, Mq2, Mb2, Mpd | vbpc from the diode Mq2 over the triode level shift Mq1; vbp from the diode Mpd |
| Common-mode feedback | Rs1, Rs2, Cs1, Cs2, Ma, Mb, Mct, Mla, Mlb, Mlm, Md | Outputs sensed through two rppd of about 100 kohm with Cs across each, compared with VCM, the difference mirrored into the diode Md that drives the sinks |
| Start-up | Msd, Mpu, Msu1, Msu2 | While the sensed common mode is low, Msu1 and Msu2 draw current from the mirror diodes |
| Feedback network | RF1, RF2, Cf1, Cf2, C1, C2, C3, C4 | RF 1.33 kohm (typical), Cf one 75 um unit a side, C2 eight 75 um units floating, C3 and C4 two units each to vss for the common-mode loop |

The tails sit near the drop across Rv at every corner. VCM is that drop plus the VGS of Mv, which runs at 1.5 times the mirrored half's current density, and the input common mode equals the output common mode through RF. The tail's VDS therefore no longer follows VDD, and it stays near the reference diode's own VDS. vbnc is Mbn's VGS above the same node, so the sinks' VDS follows VCM. The direct halves are twice as wide as the mirrored halves and carry twice their current, which raises Gm for the same supply current, because only the mirrored halves set the current that the PMOS side draws.

### Changes from the first schematic

| Change | Reason |
| --- | --- |
| A tail for each pair of halves (Mta, Mtb) instead of one | With one tail the split between the halves followed their drain voltages, and with it the PMOS current: 1.20 times as much at ff_hot_high as at ss_hot_low |
| VCM from a replica of the mirrored half over Rv instead of a divider of VDD | The tail's VDS followed VCM, so the tail mirror ratio rose at high VDD; the replica keeps the tails near the drop across Rv and brought the ff_hot_high to ss_hot_low supply ratio from 1.17 to 1.08 in the tool's model |
| vbnc from the replica cascode Mbn on vr instead of a diode to vss | A diode to vss held vbnc while VCM moved, and in the tool's model the NMOS cascode fell 9 to 39 mV below saturation at ff_hot_high in the points tried on 2026-12-20 |
| A PMOS cascode under each mirror diode (Mcb1, Mcb2) | Holds the diode's VSD at the mirror output's, so the recycling ratio stays near 3 where Zin binds |
| Cf across each RF, 75 um square | The phase margin at ff_cold_high |
| C1 of 6 um square, C2 of eight units | Less input capacitance and a lower crossover |
| Mirrors at L = 1 um, cascodes at L = 0.5 um, tails at L = 2 um | Zin and gain must hold with the NMOS gds in place of every PMOS gds as well |
| C3 and C4 of two units, Cs of 15 um square, the loop's tail at 160 uA | Common-mode phase margin (the loop's diode Md is sized from the loop's tail) |
| No fixed part in the sinks | Fixed sinks fed from iref left a state with the outputs low and the tails in triode at ss_cold_low and ss_hot_low, which the start-up path did not leave (edited netlists, 2026-12-20) |

## Sizing

`bin/casmire size tia` reads signoff/tia.limits.toml, the tt, ss and ff tables of both devices and design/tia/choices.tcl. For every candidate it solves the DC operating point of the block at a corner from the tables, with every device at its own terminal voltages: the two tails and their halves, the mirror diode through its cascode, the folding node, the NMOS stack, the VCM and vbnc references, the cascode biases, and the output common mode from the common-mode loop's own currents. Gm (with the mirror and folding-node losses), Ro, Ci, Co, the mirror and folding-node poles, Zin at 100 kHz and 20 MHz, the loop gain and phase margin (with RF, Cf and Ci in the feedback factor), the noise at 10 MHz, the supply current and every device's margin to the model's vdss follow from that point. Zin and gain are predicted a second time with every PMOS gds replaced by the NMOS gds at the same L and gm/ID.

The search takes every combination of the values in choices.tcl (mirrored-half fingers, split, mirrored tail units, drop across Rv and mirror density: 144 candidates), ranks them by the supply current at ff_hot_high, and takes the first whose every predicted row meets its limit with the tool's margin at every locked corner, trying the compensation values (C2 units and Cf side) for the phase margin. The margins are 5 % on Zin, 1.5 % on the supply, 3 dB on the gain, 3 deg on the phase margin, 5 % on the noise, 1 dB on the ratio and 50 mV of saturation; the second gds prediction is held to the row itself. The common-mode loop is not predicted. The run of 2026-12-20 chose 160 mirrored fingers, a split of 2.0, 30 mirrored tail units, 0.24 V across Rv, 0.7 uA/um in the mirrors, eight C2 units and Cf of 75 um square.

| Group | Size |
| --- | --- |
| M1a, M2a | 1600 um / 0.26 um, 320 fingers |
| M1b, M2b | 800 um / 0.26 um, 160 fingers |
| M3a, M4a | 3 x 430 um / 1 um |
| M3b, M4b | 430 um / 1 um |
| Mcb1, Mcb2, Mc1, Mc2 | 1000 um / 0.5 um |
| Mn1, Mn2 | 150 um / 0.5 um |
| Mk1, Mk2 | 300 um / 0.5 um |
| Mta, Mtb | 60 and 30 units of 15 um / 2 um (the unit of Mr) |

Two of the tool's margins are held in a weaker form, and both stay in signoff/pending under casmire:sizing:tia. The cascode under each mirror diode shares the diode's VSG with it. At the hot corners that VSG is less than both saturation voltages and 100 mV for every mirror size that leaves headroom at ss_hot_low, so Mcb1 and Mcb2 are 36 mV above saturation at ss_hot_low and leave it at ff_hot_high (-68 mV), where the mirror ratio falls at a corner where Zin does not bind. Diode-connected devices cannot leave saturation, but in weak inversion at 125 C the model's vdss comes within 50 mV of their VGS, so they are held only above it.

With the input pair at a quarter of its width the tool predicts 107.5 ohm at ss_hot_low and 105.7 ohm at ff_hot_high, so the fault quarter_input_pair breaks the Zin row in the prediction.

A sizing took 21 to 24 s after the tables loaded in 2.4 s (2026-12-20), against the goal of 10 s.

## Simulated figures

`make benches` (benches/tia/run_benches.tcl) simulates the netlist of the sized schematic at the five locked corners: zin.sp and noise.sp with an AC current source between inp and inn, supply.sp by op, loop.tcl with Tian's probe at the RF and Cf output terminals, and gm.tcl with the outputs shorted for AC. The run of 2026-12-20 gave:

| Figure | Limit | tt | ss_cold_low | ss_hot_low | ff_cold_high | ff_hot_high |
| --- | --- | --- | --- | --- | --- | --- |
| zin_100k_ohm | 100 max | 60.9 | 52.9 | 85.4 | 46.1 | 72.7 |
| zin_ratio_db | 20 min | 23.7 | 23.9 | 22.0 | 24.1 | 23.5 |
| dc_gain_db | 45 min | 61.0 | 60.9 | 56.4 | 63.7 | 59.0 |
| pm_deg | 55 min | 63.5 | 66.3 | 66.1 | 60.8 | 59.8 |
| vn_10m_nv | 4 max | 2.32 | 1.85 | 3.43 | 1.62 | 3.01 |
| idd_ma | 3 max | 2.725 | 2.559 | 2.672 | 2.803 | 2.885 |
| gm_half_ms | | 34.4 | 40.2 | 25.0 | 45.1 | 28.7 |

The loop bench refuses the common-mode figure at every corner: the return ratio of the common-mode loop, broken at the sink gates, is negative at 1 kHz (28.7 dB at -180 deg at tt). With the common-mode feedback broken, a second common-mode loop through RF and the tails has a gain above one: a rise of the output common mode lifts the inputs and the tails, and the mirrored tail's extra current reaches the outputs three times over while the direct tail's takes it back only twice. The closed loop settles. char/probes/tia_cm_step.sp steps 20 uA into each output for 2 us at ff_cold_high; the common mode moves 8.1 mV, returns to its operating point and undershoots by 2.2 mV after the step (2026-12-20). The phase margin of such a loop is not read off the crossing alone, so tia:spec:cm_phase_margin stays open.

## Predicted against simulated

benches/tia/compare.tcl holds the tool's predictions against the figures of the last `make benches` at the corner that binds each row. A prediction more than 10 % off (3 deg for the phase margin) is a miss. The run of 2026-12-20:

| Figure | Corner | Predicted | Simulated | Error |
| --- | --- | --- | --- | --- |
| Gm of the half circuit (mS) | ss_hot_low | 24.4 | 24.98 | -2.3 % |
| Zin at 100 kHz (ohm) | ss_hot_low | 87.49 | 85.44 | +2.4 % |
| Phase margin (deg) | ff_cold_high | 58.7 | 60.8 | -2.1 deg |
| Noise at 10 MHz (nV/rtHz) | ss_hot_low | 3.543 | 3.430 | +3.3 % |
| Supply current (mA) | ff_hot_high | 2.884 | 2.885 | 0.0 % |

Away from the binding corners the model is less close: Zin at ff_hot_high is predicted 15.7 % high (84.2 against 72.7 ohm), on the safe side.

## Operating point

benches/tia/op.sp feeds the block from vdd and iref (20 uA times iref_scale) with the inputs open and prints the output common mode, VCM, the supply current, the half-circuit transconductance and the saturation margin (VDS less the model's saturation voltage) of every transistor of the netlist. `make op` runs it at the five locked corners through benches/tia/run_op.tcl, which takes the devices not held to 50 mV from design/tia/choices.tcl and casmire/tia.tcl.

## Prediction proof

`bin/casmire predict tia` holds the tool's device model against ngspice, and `make check` runs it (`make predict`) after the build. It reads design/tia/sizing.tcl and looks up ID, gm and gds of every MOS afresh in build/tables, at its W times m, its L and the terminal voltages that the tool stored for each locked corner, in the table of the corner's process at the corner's temperature. No figure stored at sizing time and no simulated voltage enters a prediction. benches/tia/op.sp is then run on build/netlist/tia.spice at each of the five locked corners, and the command prints every device at every corner with its predicted and simulated values and their errors, followed by the median and the largest error of each quantity, once over every device and once without the listed ones.

| Rule | Value |
| --- | --- |
| Miss in ID or gm | more than 5 % from the simulated value |
| Miss in gds | more than 20 % from the simulated value |
| Device off | predicted and simulated ID both under 10 nA; shown as off and not compared. A device with only one of the two under 10 nA is compared as any other. |
| Netlist | must exist and be newer than design/tia/*.sch, design/tia/*.sym and design/xschemrc, or the command fails and asks for `make netlists` |
| Operating point | an op that ngspice reaches only through its transient fallback fails the command, because a short transient need not end at the DC point |

A miss whose cause is known and harmless to the design is listed in signoff/pending as casmire:predict:tia:INSTANCE with its reason. The row covers the instance at every corner. Its misses are printed as listed, followed by the reason, and do not fail the command. A listed instance that misses at no corner fails it, so that the row is removed. Every other miss, and every input that cannot be read, makes the command exit 1.

The run of 2026-12-20 (`bin/casmire predict tia`, after the tool solves the start-up node su) compared 189 devices and corners. 26 were off: the four dummies of tia_pair at every corner, and Msu1 and Msu2 at tt, ss_cold_low and ff_cold_high. The goals are a median under 2 % for ID and gm and under 10 % for gds.

| Quantity | Median | Largest | Largest without the listed devices |
| --- | --- | --- | --- |
| ID | 0.04 % | -1.60 % (Msd, tt) | +0.56 % (Msu1, ss_hot_low) |
| gm | 0.10 % | +7.03 % (Msd, ss_cold_low) | -0.58 % (Mcb1, ff_hot_high) |
| gds | 0.18 % | -4.26 % (Mcb1, ff_hot_high) | -4.26 % (Mcb1, ff_hot_high) |

| Listed | Corners | Cause |
| --- | --- | --- |
| Msd | all five | The start-up detector sits in deep triode at VDS of 1.6 to 4.6 mV, between the tables' first two VDS points (0 and 40 mV), where its gm is interpolated linearly: 5.4 to 7.0 % high while its ID is within 1.6 %. No figure of the design uses its gm. |

Mcb1 and Mcb2, below saturation at ff_hot_high, are within 0.6 % in ID and gm and 4.3 % in gds. The triode level shift Mq1 is within 1.1 % at every corner.

The fault swapped_table_columns of signoff/tia.toml remakes the tt NMOS table with its id and gm data exchanged under the intact header. The reader loads that table, and the proof fails with 38 miss lines at tt (`signoff run signoff/tia.toml --only faults`, 2026-12-20).
