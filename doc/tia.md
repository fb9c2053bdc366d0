# TIA

The TIA is the baseband transimpedance amplifier of the four-path notch filter: a fully differential recycling folded cascode with RF and a feedback capacitor Cf from each output back to its input, a small C1 across the inputs and C2 across the outputs. Its schematic is design/tia/tia.sch with the input array design/tia/tia_pair.sch and the symbol design/tia/tia.sym. Every size in both schematics is written by `bin/casmire size tia` and installed with `make sizing-install`; design/tia/sizing.tcl holds the sizes, the predicted terminal voltages of every MOS at every locked corner and the predicted figures.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| inp, inn | input | Baseband input, DC level set through RF by the outputs. The phase-margin rows are met with the port open. Capacitance at the port lowers the differential loop's margin and can fail its 55 deg row at ff_hot_high. |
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
| Start-up | Msd, Mpu, Msu1, Msu2, Csu | While the sensed common mode is low, Msu1 and Msu2 draw current from the mirror diodes. Csu (58 um square, about 5 pF) from su to vss is the start-up loop's dominant pole. |
| Feedback network | RF1, RF2, Cf1, Cf2, C1, C2, C3, C4 | RF 1.33 kohm (typical), Cf one 75 um unit a side, C2 eight 75 um units floating, C3 and C4 two units each to vss for the common-mode loop |

The tails sit near the drop across Rv at every corner. VCM is that drop plus the VGS of Mv, which runs at 1.5 times the mirrored half's current density, and the input common mode equals the output common mode through RF. The tail's VDS therefore no longer follows VDD, and it stays near the reference diode's own VDS. vbnc is Mbn's VGS above the same node, so the sinks' VDS follows VCM. The direct halves are twice as wide as the mirrored halves and carry twice their current, which raises Gm for the same supply current, because only the mirrored halves set the current that the PMOS side draws.

### Changes from the first schematic

| Change | Reason |
| --- | --- |
| A tail for each pair of halves (Mta, Mtb) instead of one | With one tail the split between the halves followed their drain voltages, and with it the PMOS current: 1.20 times as much at ff_hot_high as at ss_hot_low |
| VCM from a replica of the mirrored half over Rv instead of a divider of VDD | The tail's VDS followed VCM, so the tail mirror ratio rose at high VDD; the replica keeps the tails near the drop across Rv and brought the ff_hot_high to ss_hot_low supply ratio from 1.17 to 1.08 in the tool's model (runs of the model on edited choices, 2026-12-20; the installed sizing gives 2.884 against 2.672 mA, 1.08) |
| vbnc from the replica cascode Mbn on vr instead of a diode to vss | A diode to vss held vbnc while VCM moved, and in the tool's model the NMOS cascode fell 9 to 39 mV below saturation at ff_hot_high in the points tried on 2026-12-20 |
| A PMOS cascode under each mirror diode (Mcb1, Mcb2) | Holds the diode's VSD at the mirror output's, so the recycling ratio stays near 3 where Zin binds |
| Cf across each RF, 75 um square | The phase margin at ff_cold_high |
| C1 of 6 um square, C2 of eight units | Less input capacitance and a lower crossover |
| Mirrors at L = 1 um, cascodes at L = 0.5 um, tails at L = 2 um | Zin and gain must hold with the NMOS gds in place of every PMOS gds as well |
| C3 and C4 of two units, Cs of 15 um square, the loop's tail at 160 uA | Common-mode phase margin (the loop's diode Md is sized from the loop's tail) |
| No fixed part in the sinks | Fixed sinks fed from iref left a state with the outputs low and the tails in triode at ss_cold_low and ss_hot_low, which the start-up path did not leave (edited netlists, 2026-12-20) |
| Csu from the start-up node su to vss | On the extracted block at ss_cold_low the start-up loop oscillated near 2.3 MHz while the 100 us supply ramp passed 0.48 to 0.60 V (section Start-up) |

## Sizing

`bin/casmire size tia` reads signoff/tia.limits.toml, the tt, ss and ff tables of both devices and design/tia/choices.tcl. For every candidate it solves the DC operating point of the block at a corner from the tables, with every device at its own terminal voltages: the two tails and their halves, the mirror diode through its cascode, the folding node, the NMOS stack, the VCM and vbnc references, the cascode biases, and the output common mode from the common-mode loop's own currents. Gm (with the mirror and folding-node losses), Ro, Ci, Co, the mirror and folding-node poles, Zin at 100 kHz and 20 MHz, the loop gain and phase margin (with RF, Cf and Ci in the feedback factor), the noise at 10 MHz, the supply current and every device's margin to the model's vdss follow from that point. Zin and gain are predicted a second time with every PMOS gds replaced by the NMOS gds at the same L and gm/ID.

The search takes every combination of the values in choices.tcl (mirrored-half fingers, split, mirrored tail units, drop across Rv and mirror density: 144 candidates) and ranks them by the supply current at ff_hot_high. The split, the tail and the drop set that current, while the input width and the mirror density move it by a few tenths of a percent, so each of the 24 groups of equal split, tail and drop is ranked by the supply of its first member. The search tries the candidates in that order, with the compensation values (C2 units and Cf side) for the phase margin, and keeps a candidate whose every predicted row meets its limit with the tool's margin at every locked corner. Every candidate within 0.5 % of the first one kept is tried as well, and the least supply of those kept is taken. The margins are 5 % on Zin, 1.5 % on the supply, 3 dB on the gain, 3 deg on the phase margin, 5 % on the noise, 1 dB on the ratio and 50 mV of saturation; the second gds prediction is held to the row itself. The common-mode loop is not predicted. The run of 2026-12-20 chose 160 mirrored fingers, a split of 2.0, 30 mirrored tail units, 0.24 V across Rv, 0.7 uA/um in the mirrors, eight C2 units and Cf of 75 um square.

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

With the input pair at a quarter of its width the tool predicts 107.5 ohm at ss_hot_low and 105.7 ohm at ff_hot_high, so the fault quarter_input_pair breaks the Zin row in the prediction. On the schematic the fault gives 104.9 ohm at ss_hot_low, and on the extracted layout 107.1 ohm (section Planted fault quarter_input_pair).

A sizing took 9.5 to 12.7 s after the tables loaded in 2.4 to 2.8 s, in three runs of 2026-12-20 on this 8-core machine with other jobs running, against the goal of 10 s.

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

### Common-mode loop

benches/tia/loop.tcl breaks the common-mode loop at the drains of the output cascodes, Mc1 and Mn1 on outn and Mc2 and Mn2 on outp, and injects Tian's probe in phase on both outputs. Both common-mode loops pass there: the CMFB through the sinks Mk1 and Mk2, and a second loop through RF, the inputs and the tails, which reaches the outputs through Mc1 and Mc2. A rise of the output common mode lifts the inputs and the tails, and the mirrored tail's extra current reaches the outputs three times over while the direct tail's takes it back only twice, so with the CMFB open that second loop has a gain above one. Broken at the sink gates, where the bench broke it before, the return ratio therefore had a right-half-plane pole and was negative at 1 kHz (28.7 dB at -180 deg at tt), and its crossing gave no margin. At the drains the cascodes act as current sources, so the probe sees a high impedance on one side. The bench finds the output cascodes by what they connect (a MOS with one end of its channel on outn or outp), moves every terminal they have on that output to the probe, and runs the common-mode loop on its own copy of the netlist, because the differential loop, broken at RF and Cf as before, must not see the joined drains.

On the extracted netlist the drains of 200 PMOS and 30 NMOS fingers on each output, spread over 118 pieces of the output net, meet at one piece. The choice of piece does not matter: at tt the piece farthest from the other drains moved the margin by 0.01 deg. Runs of 2026-12-21 (benches/tia/loop.tcl with signoff's corner headers) gave:

| Netlist | Gain at 1 kHz (dB) | Phase margin (deg) | Crossing (MHz) | Least margin |
| --- | --- | --- | --- | --- |
| schematic | 39.8 to 47.0 | 81.8 to 88.7 | 10.6 to 26.3 | ff_hot_high |
| extraction of the layout with Csu | 37.3 to 46.0 | 80.4 to 88.4 | 8.0 to 19.1 | ff_hot_high |
| extraction of the layout with the rail grid (signoff run of 2026-12-21) | 39.4 to 46.7 | 78.6 to 86.3 | 7.8 to 17.4 | ff_hot_high |

tests/loop.test holds the margin at tt on the schematic against a second break: the drains reach their outputs through 1 GH and go to AC ground through 1 F, and 1 A into each output sets the current that they return. That gives 88.7 deg at 15.96 MHz against the bench's 86.1 deg at 16.32 MHz. The test allows 4 deg and 5 %, which twice the loop gain (69.7 deg at 38.6 MHz), half of it (82.6 deg at 7.75 MHz) and its negative all fail. A common-mode step is no measure of this margin: the return ratio's phase dips to -101 deg at 3 MHz and recovers before the crossing, so 2 uA into each output at tt overshoots by 30 % at 35 ns and settles slowly, where a second-order loop with the same crossing and margin would not overshoot. The runs of 2026-12-20 that first showed the closed loop stable are kept below.

| Run | Result |
| --- | --- |
| char/probes/tia_cm_step.sp, 20 uA into each output for 2 us at ff_cold_high | the common mode moves 8.1 mV, returns to its operating point and undershoots by 2.2 mV |
| the common-mode loop through RF probed with the CMFB open for AC only (1 GH and 1 F at the sink gates), tt | return ratio -6.93 at 1 kHz, one crossing at 1.04 MHz, one clockwise encirclement of -1: exactly one right-half-plane pole with the CMFB broken, which the sink-gate return ratio's one anticlockwise encirclement removes |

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

## Layout

layout/tia.tcl draws the top cell tia from design/tia/sizing.tcl through the kit's Magic generators, so a new sizing gives a new layout without a hand edit (`make layout`). The cell is 674.0 um x 539.9 um (`make layout` of 2026-12-21). Every net has a vertical Metal4 column in a channel on the left side, and every row reaches its nets over Metal3 lines that run from the channel to the row's far end. The columns are 10 um wide for vss and vdd, 6 um for taila, tailb, x1 and x2, 4 um for the outputs, 3 um for the inputs, 2.5 um for d1b, d2b, p1 and p2, and 1 um for the bias nets. From the bottom up the cell holds:

| Region | Content |
| --- | --- |
| Input array | tia_pair as its own cell (instance xpair) with its p+ guard ring. Two Metal5 straps carry inp and inn from the channel across the array to its Metal4 columns at both ends. Six TopMetal1 lines above the ring join the array's right-hand columns of taila, tailb and the four drains to the channel, so the array's tracks are fed from both ends. |
| Resistors | RF1, RF2, Rs1, Rs2 and Rv (rppd, `bar 0`). The input pins lie on the Metal1 pads at RF's input ends. Each bent resistor of the schematic (Rs1 and Rs2, b = 3) is drawn as b + 1 straight pieces in series, each a share of the model's effective length. |
| NMOS rows | tail (2 rows), bias_n, sink, cascode_n, cmfb and start, each over its own p+ tap strip on vss |
| PMOS region | mirror (2 rows), cascode_diode, cascode_p, load and bias in one n-well with an n+ tap ring on vdd, each row over its own n+ tap strip |
| MIM slabs | C2 as a block of 4 x 2 units, then C3, C4, Cf1, Cf2, Cs1, Cs2, C1 and Csu side by side. Each capacitor is a Metal5 plate under its units and a TopMetal1 plate over them, and each plate has a tab into the gap below its slab, where a Metal5 strip takes it to the channel. |

Every MIM unit has the size that sizing.tcl gives (75 um square for C2, C3, C4, Cf1 and Cf2), and each capacitor has exactly its m units. The kit's Magic generator limits cap_cmim to 30 um (only cap_rfcmim, another device, goes to 75 um), so the units are drawn from the layers (mimcap under a mimcc cut, as the generator draws them) and extract as cap_cmim.

A row is a line of generated units with their gates joined (conn_gates 1), source and drain vias shortened to 90 % of the finger (at L of 0.5 um and more the full-height vias come within 0.11 um of the gate strap's Metal2, which breaks M2.b), and a two-finger dummy at each end tied to the tap strip. Each source and drain net of the row has a Metal3 track over the diffusion, and the room left over widens every track alike. Each gate net has a Metal3 bus along a gate strap, and a second gate net on the same side lies beyond it, reached by Metal2 risers. The rails vss and vdd enter every row from the channel and from a column on the right side.

### Rails and ladders

Over the rows of each well a grid carries the rail. Metal4 straps 3 um wide cross the rows every 30 um and meet each row's rail track through via3, and Metal5 straps 10 um wide with 4 um between them run along the rows from the rail's channel column to its column on the right. Beside each rail strap, Metal4 ladders 1.2 um wide join the tracks of one signal net in different rows: taila, tailb, y1 and y2 over the NMOS rows, and x1, x2, p1, p2, d1b and d2b over the PMOS rows, so the current between two rows no longer runs through the channel. Metal5 covers the whole vss column, TopMetal1 runs over the vss column from the bottom to the pin and over the vdd column from the PMOS rows to the pin, and the vdd column meets it through Metal5 pads where no vss strip of the capacitor slabs crosses it. The generator prints the straps of each grid (12 over the NMOS rows, 16 over the PMOS rows).

### Matching

The units of a matched group are dealt over its rows, and in each row they are interleaved and mirrored about the middle. A device with an even number of units in a row therefore has its centroid at the centre of that row, and the second row of a two-row group is the first one reversed. Of the devices with an odd count the first listed takes the middle. The generator prints the worst centroid of each group, and the table gives those of `make layout` of 2026-12-21 (with the rail grid, which moved no centroid).

| Group | Devices | Units | Worst centroid (um from the centre) |
| --- | --- | --- | --- |
| tail | Mr, Mta, Mtb | 1, 30 and 15 units of 3 or 6 fingers in 2 rows | Mr, 8.68 |
| bias_n | Mct, Mb1, Mb2 | 4, 1 and 1 | Mb1 and Mb2, 4.02 |
| sink | Mk1, Mk2, Md | 6, 6 and 2 | 0.00 |
| cascode_n | Mn1, Mn2, Mbn | 6, 6 and 1 | 0.00 |
| cmfb | Ma, Mb, Mv | 2, 2 and 1 | 0.00 |
| start | Msd, Msu1, Msu2 | 1 each | Msu1, 1.91 |
| mirror | M3a, M3b, M4a, M4b | 6, 2, 6 and 2 units of 43 fingers in 2 rows | 0.00 |
| cascode_diode | Mcb1, Mcb2 | 4 each | 0.00 |
| cascode_p | Mc1, Mc2 | 4 each | 0.00 |
| load | Mla, Mlb, Mlm | 1 each | Mlb and Mlm, 9.44 |
| bias | Mpd, Mps, Mpv, Mpu, Mq1, Mq2 | 1 each | Mq1, 13.15 |

Mr sits in the middle of the lower tail row, half a row pitch and half a unit from the centre of the two rows. The 1:3 mirrors, the cascode pairs, the sinks, the NMOS cascodes and the CMFB pair are exact. The input array is common-centroid to within 5 nm, and its two halves of each pair take the same places over its two rows (doc/tia_pair.md).

Mr and the single-unit devices of the load, bias and start groups stay where they are. The trace of the layout's cost (section Layout cost) found no share that a placement of these devices would remove: with the rail grid, the sources of Mr's three fingers sit within 0.1 mV of the mean of the tails' sources at ff_hot_high (0.9 mV before the grid), and the systematic offset is +0.19 mV. Neither the kit nor the project has a model of a process gradient, so no figure tells what a gradient over 13 um would cost.

### Input routes

The input pins lie on RF's Metal1 end pads, where the via1 to the rest of the input net lands, so RF joins at the pin. The route from each pin to RF's contact is 0.9 um of the 1.4 um pad, 0.094 ohm at 125 C from the kit's sheet resistance (layout/route.tcl, which takes the sheet and via resistances and temperature coefficients of the kit's process specification). The build prints it and stops when a route is over the budget of 1 ohm, and tests/route.test holds the figure to a hand calculation.

The route from the pin to the gates carries no port current, but its thermal noise adds to the input. An earlier draw of 2026-12-21 reached the array through single via cuts (9 ohm each) and a 0.3 um Metal3 line, 62.6 ohm on inp and 74.2 ohm on inn in the unreduced extraction, and the noise at 10 MHz was 2.98 nV/rtHz at tt and 4.05 nV/rtHz at ss_hot_low, over the limit. The resistors now sit next to the array, every signal line meets its column through a via array, the input and output tracks are 2 um wide, and the Metal5 straps feed the array's columns at both ends. The noise was then 2.62 nV/rtHz at tt and 3.74 nV/rtHz at ss_hot_low (signoff run of 2026-12-21 on the layout with Csu), and with the rail grid it is 2.53 and 3.63 nV/rtHz (section Sign-off benches). The figures of the earlier draw come from runs of the noise deck on its extraction, in which the wire resistance of each net was shorted in turn (2026-12-21).

### Layout cost

benches/tia/trace.tcl (`make trace`) splits the extraction's cost on each binding row by net group. It copies signoff's extracted netlist twice for each group: once without the group's wire resistance (every piece of each net joined to the net and the resistors between them dropped) and once without its wire capacitance (every capacitor element with a terminal on the group dropped). Three more copies drop all resistance, all capacitance and both. The devices, the rppd resistors and the MIM units stay as extracted. The command runs zin at ss_hot_low, loop at ss_hot_low and ff_hot_high, supply at ff_hot_high and the offset deck without mismatch at tt on the schematic, on the extraction and on every copy, one ngspice run on each core with KLU, and writes build/trace/tia/trace.txt. A group's share is the extraction's figure less the figure of the copy without it. What is left with all wiring dropped is the share of the devices (their extracted source and drain areas and the drawn passives). Shares need not add up to the cost, because one wire's effect depends on the others. Six resistors and 25 capacitors of unnamed nets (the links between the pieces of Rs1 and Rs2) are in no group. tests/trace.test holds the copying on a small netlist whose figures are known by hand, and the trace's figures of the extraction equal those of signoff's own runs to the digits shown below.

| Group | Nets |
| --- | --- |
| inputs | inp, inn |
| outputs | outp, outn |
| folding | x1, x2 (with the drains d1a, d2a of the direct halves) |
| mirror | d1b, d2b, p1, p2 |
| tails | taila, tailb |
| sinks | y1, y2, vcmfb |
| bias | iref, vbpc, vbp, vbnc, vr, vcm, vsense, ctail, cma, cmb, su, qm |
| vdd, vss | the rails |

The starting layout is the one with Csu (main at 9d7ef0a, 638.0 um x 513.7 um), traced on 2026-12-21 on signoff's extraction. The tables give the largest shares. The supply, gain and offset costs are all wire resistance, and the phase margin's is wire capacitance.

| Figure | Corner | Schematic | Extracted | Cost | Largest shares |
| --- | --- | --- | --- | --- | --- |
| zin_100k_ohm | ss_hot_low | 85.44 | 95.85 | +10.41 | R of folding 3.78, vss 2.40, vdd 2.24, tails 2.07, mirror 1.26, outputs 1.14 |
| zin_ratio_db | ss_hot_low | 22.00 | 20.34 | -1.66 | C of inputs -0.40, R of outputs -0.41, R of folding -0.36, R of vss -0.25, devices -0.39 |
| dc_gain_db | ss_hot_low | 56.43 | 51.18 | -5.26 | R of vss -2.71, vdd -2.52, outputs -1.11, mirror -0.23 |
| pm_deg | ff_hot_high | 59.81 | 56.32 | -3.49 | C of folding -1.65, inputs -1.52, mirror -1.43, tails -0.65, vdd -0.38, vss -0.36; R of outputs +1.28, folding -0.99, inputs -0.31, mirror -0.29, vdd +0.37 |
| idd_ma | ff_hot_high | 2.8845 | 2.9739 | +0.0895 | R of vdd +0.0657, vss +0.0441, tails -0.0219, folding -0.0121, mirror +0.0064 |
| vos_mv | tt | 0.00 | +1.76 | +1.76 | R of tails +0.93, vdd +0.78, folding +0.08, vss +0.05 |

Op runs of the supply deck on that extraction, printing the piece under every finger's source, showed the causes. At ff_hot_high the rails dropped tens of millivolts along the rows, which ran to the channel over Metal3 alone: the tails' sources sat 20 to 25 mV above the vss pin, and the three fingers of Mr 0.9 mV above the tails' mean, so the tails ran with more VGS than the reference. The sources of the mirrors sat 20 to 34 mV below the vdd pin, those of the diodes M3b and M4b 1.1 and 3.2 mV further down than those of M4a and M3a, so the 1:3 mirrors copied more than three times. At tt the mirrored halves M1b and M2b differed by 1.78 mV in mean VGS: the array put M1b in its middle and M2b at both ends, and the tail current left tailb at the left end of tracks under 1 um wide and 334 um long, so the drop along the track reached the two halves unequally. The gain fell because the rail drops took the headroom of the output stack at ss_hot_low.

The layout was changed where the trace pointed, in this order, each step judged by Zin at ss_hot_low on its own extraction (runs of `signoff sim` and of the trace on 2026-12-21):

| Change | zin_100k_ohm at ss_hot_low |
| --- | --- |
| starting layout | 95.85 |
| rail grid and ladders (section Rails and ladders), x1, x2, taila and tailb columns 3 um, and the array's order with each pair of halves in the same places (doc/tia_pair.md), two units of each half in each row | 91.10 |
| vss and vdd columns 10 um, x1, x2, taila and tailb 6 um, d1b, d2b, p1 and p2 2.5 um, Metal5 over the vss column | 89.98 |
| the array's right-hand columns joined to the channel over Metal5 lines | 88.98 |
| spare room over a row's strip shared by every track | 88.85 |
| four units of each half in each row of the array | 88.61 |
| TopMetal1 over the vss and vdd columns | 88.26 |
| the right-hand lines on TopMetal1, outputs' columns 4 um | 88.04 |
| the array's Metal4 columns 1 um wide, two via3 cuts where each track meets a column | 87.93 |

The rail grid removed the supply's cost and most of the gain's, and the array's order the offset: on the final extraction at ff_hot_high the tails' sources sit 6.2 to 7.1 mV above the vss pin with Mr within 0.1 mV of their mean, and the mirrors' sources 2.7 to 4.5 mV below the vdd pin, the diodes' within 0.3 mV of their outputs'. The trace of the final layout (signoff run of 2026-12-21, section Sign-off benches) gave:

| Figure | Corner | Schematic | Extracted | Cost | Largest shares |
| --- | --- | --- | --- | --- | --- |
| zin_100k_ohm | ss_hot_low | 85.44 | 87.93 | +2.49 | R of folding 0.75, tails 0.50, mirror 0.46, vss 0.35, outputs 0.35, vdd 0.16 |
| zin_ratio_db | ss_hot_low | 22.00 | 20.98 | -1.02 | R of outputs -0.44, C of inputs -0.40, devices -0.39, C of mirror +0.21 |
| dc_gain_db | ss_hot_low | 56.43 | 55.33 | -1.11 | R of outputs -0.41, vss -0.30, vdd -0.17, mirror -0.17 |
| pm_deg | ff_hot_high | 59.81 | 57.12 | -2.69 | C of folding -2.00, inputs -1.72, mirror -1.71, tails -0.71, vdd -0.50, vss -0.45; R of outputs +2.23, folding -0.33, inputs -0.33 |
| idd_ma | ff_hot_high | 2.8845 | 2.8947 | +0.0103 | R of mirror +0.0115, tails -0.0108 |
| vos_mv | tt | 0.00 | +0.18 | +0.18 | R of mirror +0.14, vdd +0.05 |

Against the budgets of Casmire architecture (section What the extraction showed):

| Cost | Budget | Starting layout | Final layout | Status |
| --- | --- | --- | --- | --- |
| Zin at ss_hot_low | 3 % | 12.2 % | 2.9 % | met |
| supply at ff_hot_high | 1 % | 3.1 % | 0.36 % | met |
| gain at ss_hot_low | 2 dB | 5.26 dB | 1.11 dB | met |
| phase margin at ff_hot_high | 2 deg | 3.49 deg | 2.69 deg | missed |
| systematic offset at tt | 0.5 mV | +1.76 mV | +0.18 mV | met |

The phase margin's cost is the wire capacitance of the folding nodes, the mirror nodes and the inputs, which lowers the non-dominant poles, and it grew from 3.54 to 4.22 deg of capacitance while the columns of those nets were widened and the ladders added, and the resistance of the outputs gives back 2.23 deg. The floorplan sets those wires: the folding and mirror nets run from the input array at the bottom of the cell through the channel to PMOS rows up to 500 um long, and a shorter route needs the compact floorplan that Casmire architecture (section What the extraction showed) describes. The miss stays in signoff/pending (casmire:layout:tia:phase_margin_cost). The offset sigma of 40 samples stays at 0.24 mV, and the mean of the samples is +0.19 mV against the nominal +0.18 mV.

### Guard rings

`make geometry` runs layout/check_guard.tcl three times: on tia_pair alone, on the input array's p+ ring as placed in tia, and with `-ring ntap -net vdd` on the n+ tap ring of the PMOS well. The last two read the flattened tia, so a ring drawn inside tia_pair is checked where it is placed. The fault missing_guard_ring deletes the array's ring and is caught by the check on tia. The n-tap ring is 0.5 um of n+ diffusion under 0.4 um of Metal1.

### EXTBlock

Magic writes rppd without the EXTBlock layer, and layout/extblock.py (KLayout) adds it where the kit's rppd PCell draws it before sign-off: over the body with 0.2 um to either side, and over each contact head 0.18 um all round. The build prints the number of bodies it covered (11).

### Sign-off results

| Check | Result (signoff run of 2026-12-21) |
| --- | --- |
| DRC with the kit's KLayout deck | no violation |
| LVS | every device and the seven ports match |
| Extraction | R and C (parasitics = "rc"), 3,102 transistor fingers with the dummies, 71,471 wire resistors and 1,754 wire capacitors |
| Area (tia.area_um2) | 363,899 um2 (674.0 um x 539.9 um) |
| MIM | 82,600 um2 in 18 units, of which C2's plate is 46,451 um2 (12.8 % of the cell) |
| Faults | quarter_input_pair (spec:zin_100k), missing_guard_ring (geometry check), shorted_cascode_bias (lvs) and swapped_table_columns (prediction proof) are caught |

The stretch row area (20,000 um2) is out of reach, as Casmire architecture (section Budgets) states for this Co: C2 alone is more than twice the row.

## Sign-off benches

signoff/tia.toml runs the benches of benches/tia at the five locked corners, each feeding the block from {vdd} and iref from a current source of 20 uA times iref_scale. signoff simulates the netlist that it extracts from the layout with wire resistance and capacitance (parasitics = "rc"): 3,102 transistors, one for each finger, and 71,471 resistors. signoff runs one simulation on each core it may use, so the cost of the benches is counted in core time. Four choices keep that netlist inside the time of a CI run:

- Every bench sets a starting value (.nodeset) for each bias net, between its tt and ss_cold_low values. From the outputs alone the operating point took 400 to 900 Newton iterations on the extracted netlist (about 100 s), and with the starting values it takes about 10.
- signoff/tia.toml selects ngspice's KLU solver for every simulation. The noise bench returns to the sparse solver, because ngspice 45 refuses .noise under KLU ("Noise simulation is not (yet) supported with 'option KLU'"). Switching to the sparse solver inside the control block after a KLU op does not help, because the noise analysis solves its own operating point. The cost is the sparse solver's first ordering of the extracted matrix: 164 s of the 213 s of analysis at tt (ngspice's rusage, 2026-12-21), against 0.6 s for KLU. A smaller pivot threshold (pivrel = 1e-6) left the ordering as slow, so each noise run takes about 3.5 minutes.
- The zin bench evaluates three frequencies (100 kHz, 10.05 MHz and 20 MHz) instead of a sweep, and the startup bench runs each case as its own simulation (below).
- The loop bench sweeps 1 kHz to 2 GHz at 15 points a decade (95 points for each of its four injections, against 401 at 50 points a decade from 100 Hz to 10 GHz). Below 1 kHz no figure is read, and above 2 GHz the differential loop gain of the extraction rises again towards -9 dB at 10 GHz, where the wider sweep could find a false last crossing. Against the wider sweep the gain at 1 kHz is the same to every printed digit, the phase margin moves by 0.019 deg at most and the crossing by 0.36 % at most at the five corners on the extraction, and the readings of the withheld common-mode loop by 0.104 deg and 0.36 % (runs of benches/tia/loop.tcl on signoff's extraction and on the schematic, 2026-12-21). At 10 points a decade the common-mode crossing moved by 0.85 to 0.95 % and its phase by 0.28 to 0.34 deg. A corner takes about 175 s instead of about 520 s.

| Bench | Deck | Stimulus | Prints | Row |
| --- | --- | --- | --- | --- |
| zin | zin.sp | AC current source between inp and inn, DC open | zin_100k_ohm, zin_20m_ohm, zin_ratio_db | zin_100k, zin_ratio |
| noise | noise.sp | .noise of v(inp,inn) with the same current source as input, at 10 MHz | vn_10m_nv (open-circuit voltage at the port) | noise_10m |
| supply | supply.sp | op | idd_ma (vdd current, which includes iref because its source hangs from vdd) | supply_current |
| startup | startup.tcl (command bench) running startup.sp once for each case | three start-up cases, below | started, settle_us, idd_op_ma, cases_run_again and the per-case figures | starts |
| loop | loop.tcl (command bench) | Tian's probe at the RF and Cf output terminals, and in phase at the drains of the output cascodes (section Common-mode loop) | dc_gain_db, pm_deg, ugf_mhz, cm_dc_gain_db, cm_pm_deg, cm_ugf_mhz; a loop whose return ratio is not positive at 1 kHz has its figures withheld | dc_gain, phase_margin, cm_phase_margin |
| offset | offset.sp | op with the inputs open, 40 mismatch samples at tt with fixed seeds | vos_mv, the differential output, which equals the input offset | offset_3sigma (stretch) |

The run of `signoff run signoff/tia.toml` on 2026-12-21 on the layout with the rail grid (section Rails and ladders) gave the figures below. The startup bench ran no case a second time at any corner (cases_run_again = 0). model_zin has no model yet.

| Figure | Limit | tt | ss_cold_low | ss_hot_low | ff_cold_high | ff_hot_high |
| --- | --- | --- | --- | --- | --- | --- |
| zin_100k_ohm | 100 max | 62.2 | 54.3 | 87.9 | 46.9 | 73.9 |
| zin_ratio_db | 20 min | 23.2 | 23.3 | 21.0 | 24.1 | 23.1 |
| dc_gain_db | 45 min | 60.5 | 59.9 | 55.3 | 63.3 | 58.6 |
| pm_deg | 55 min | 61.6 | 65.1 | 63.8 | 59.2 | 57.1 |
| cm_pm_deg | 55 min | 83.5 | 86.3 | 82.2 | 82.7 | 78.6 |
| vn_10m_nv | 4 max | 2.53 | 2.03 | 3.63 | 1.81 | 3.27 |
| idd_ma | 3 max | 2.736 | 2.570 | 2.679 | 2.817 | 2.895 |
| started | 1 min | 1 | 1 | 1 | 1 | 1 |
| settle_us | | 1.48 | 2.14 | 1.09 | 1.19 | 0.37 |

The offset's 40 samples at tt lie within -0.53 to +0.91 mV as mean and three sigma (mean +0.19 mV, sigma 0.24 mV). The rows and their figures before the rail grid are those of the starting layout in section Layout cost.

The sigma of the extracted block is about a third of the schematic's 0.68 mV, because the extracted netlist gives each finger its own draw of W and L (section Offset by hand). tests/offset.test holds the offset bench against a known input offset without mismatch: 2 mV in series with one input moves vos_mv by 1.998 mV, with the sign of the side it is on. The offset bench also prints idd_ma and out_cm_v from its operating point, and a sample outside 1 to 5 mA or 0.3 to 0.9 V prints an error line instead of vos_mv, so that signoff voids the run rather than count an offset read off the zero-current state. On the schematic the live operating point draws 2.56 to 2.88 mA with its outputs at 0.48 to 0.70 V at the five corners, the zero-current state 0.25 mA with its outputs below 0.1 V, and the 40 samples at tt stay within 2.65 to 2.79 mA and 0.60 to 0.63 V (signoff sim with --schematic, 2026-12-21). Every bench run through casmire/bench.tcl (`make benches` and the unit tests) fails when an operating point converged only through ngspice's transient fallback, as the prediction proof does.

### Offset by hand

benches/tia/offset_hand.tcl (`make offset-hand`) computes the offset sigma at tt from the schematic's operating point. For every instance the kit draws a threshold shift of 3.9 mV (NMOS) or 2.2 mV (PMOS) and a current factor of 0.5 % or 0.33 %, each over the square root of m W L in um2, and shifts of W and L of 4 nm and 2 nm that do not scale with the device (the kit's sg13g2_moslv_mismatch.lib and the agauss terms of its MOS subcircuits). The script reads those parameters from the kit, takes gm and ID of the five devices of the outp side from an op of the schematic, and takes the change of one finger's current for one sigma of L and of W from a deck that biases a finger of each device at the device's terminal voltages. Each current error reaches outp once, or through the 1:3 mirror for M1b and for the diode M3b, the outn side adds the same variance, and the sum is referred to the input by Gm = gm(M2a) + 3 gm(M1b) = 41.17 mS. The run of 2026-12-21 gave:

| Device | gm (mS) | ID (uA) | Finger current for +2 nm of L | Finger current for +4 nm of W | Factor to outp | Sigma, W and L drawn once (uA) | Sigma, W and L drawn for each finger (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M2a | 16.70 | 599.4 | +1.53 % | +0.13 % | 1 | 9.70 | 3.24 |
| M1b | 8.15 | 297.9 | +1.56 % | +0.13 % | 3.00 | 15.47 | 6.72 |
| M3b | 3.82 | 296.5 | -0.16 % | +0.08 % | 3.00 | 1.89 | 1.24 |
| M3a | 11.46 | 889.8 | -0.16 % | +0.08 % | 1 | 1.61 | 0.71 |
| Mk2 | 6.23 | 294.4 | +0.15 % | +0.11 % | 1 | 2.03 | 1.99 |

The schematic draws W and L once for each instance, so one draw of L moves all 320 fingers of M1a together, and at L = 0.26 um 2 nm more L raises the current by 1.5 %, through the threshold's dependence on length, rather than lowering it by the 0.77 % of L itself. That term is the largest, and with it the sigma is 0.637 mV by hand against 0.68 mV from the 40 samples of the schematic (signoff sim with --schematic, 2026-12-21). Without the W and L terms it would be 0.266 mV. The extraction gives each finger its own instance, so W and L are drawn for each finger, their terms fall with the square root of the finger count, and the sigma is 0.270 mV by hand against 0.24 mV from the 40 samples of the extracted block (signoff run of 2026-12-21). Both simulations do what the kit's model says, and the schematic is the one that is wrong for this block: the kit's W and L terms belong to one instance whatever its size, so a device drawn as 320 fingers and simulated as one instance of 320 fingers takes the shift of a single finger as if the fingers moved together, while its threshold and current-factor terms already fall with the area. The datasheet will quote the extracted block's offset.

### Start-up

benches/tia/startup.tcl is a command bench. For each of three cases it writes startup.sp with the case's parameters into its own folder, includes signoff's header and netlist, and runs ngspice once. signoff gives a command bench one core, so the three runs follow one another. In each run the sources give the operating point their settled values (ngspice's dc value of a pwl source), so the op is the case's own reference, and the transient then starts from zero (uic) with Gear integration and steps of at most 2 us.

| Case | Supply | Reference current | Window (last 10 us) |
| --- | --- | --- | --- |
| 1 | ramped from 0 in 1 us | present | 41 to 51 us |
| 2 | ramped from 0 in 100 us | present | 140 to 150 us |
| 3 | at vdd from 1 ns | 0 until 10 us, full at 10.1 us, outputs held at 0 V by 10 ohm switches until then | 50.1 to 60.1 us |

Each case runs to 50 us after the end of its ramp or step. started is 1 only when, in every case's window, the output common mode stays within 20 mV of the case's operating point and each of the seven bias nets (iref, vbp, vbpc, vbnc, vcm, vr and vcmfb) within 10 mV of its own, and every operating point draws more than 1 mA. Every net that a mirror or a loop sets is compared, not only vcm, vbpc and vbnc: in the copy held off at ss_cold_low described below, those three stayed within 12 uV of the operating point in case 1, and of the bias nets only vcmfb moved, by 320 mV. With the core off only the bias branches draw current: 0.246 mA in a copy held off at ss_cold_low, and 0.34 to 0.37 mA as the operating point's supply less its core at the five corners. The live operating point draws 2.56 to 2.97 mA, so 1 mA lies a factor of about 2.5 from both. settle_us is the largest of the three settling times, each counted from the end of the ramp or step to the last time any compared net was out of its band. A transient that stops before its end prints an error line, so the run fails.

In one run with three copies of the extracted block, every copy took the small steps of the fast ramp, and the run had reached 57 us after 14.5 minutes, so each case is its own run. On the extracted netlist every Newton iteration costs about 0.19 s of one core (0.14 s for KLU's factorisation of about 1.1 million entries and 0.05 s for the device models, from ngspice's rusage at tt, case 2), so the time of the bench is its count of time points.

Before Csu was added, case 2 at ss_cold_low took 2,144 time points, 6,736 iterations and 20 minutes of one core. About 1,000 of its points fell between 44 and 56 us, where the supply rose from 0.48 to 0.60 V and the start-up loop oscillated with a period of about 0.43 us: su swung between 0.18 and 0.46 V and the outputs between 0.27 and 0.33 V. The loop runs from su through Msu1 and Msu2 to the mirror diodes, through the folding nodes to the outputs, through Rs and Cs to vsense, and back through Msd to su, and su was its fastest node. On the schematic the same loop rang once near 37 us and settled. Csu makes su the loop's dominant pole. su now rises with the charge that Mpu gives it, the core is kicked once near 46 us, and case 2 at ss_cold_low takes 440 time points and 1,568 iterations, about 5 minutes (runs on signoff's extraction with the corner's header, 2026-12-21, before and after Csu). A capacitor from su to vdd instead stopped with too small a step at 54.7 us.

Trapezoidal integration stopped with too small a step at 13 us on a copy without the start-up path at tt, so Gear is used. The deck keeps reltol at 1e-4. With the default reltol, or without uic, ngspice still stopped with too small a step in runs of 2026-12-21 (on the extracted block at ss_cold_low at 35.3 us with both changes, and on the schematic under the sparse solver at ss_cold_low at 56.6 us without uic), each time naming node iref and cutting the step to about 1e-18 s after an ordinary one. Those runs passed or failed with small changes of unrelated tolerances, of the step limit or of the pivot threshold, which points to a badly conditioned solve rather than a fast event. In the three stops on the schematic whose waveforms were written out, the tails Mta and Mtb sat with their drains within 5 mV of vss and the input pair still off. The cause was not traced further. On the extracted block the stop also depends on the order of the netlist's cards, which changes from one extraction to the next: in signoff's run of 2026-12-21 on the layout with Csu, case 2 at ss_cold_low stopped at 55.2 us, while the same case on an earlier extraction of the same layout ran through. The bench therefore runs a case that stops with too small a step once more with steps of at most 1 us, keeps both logs (caseN/ngspice.log and caseN/again/ngspice.log), prints cases_run_again, and fails when the second run stops too. On that extraction the second run of case 2 took 285 s and settled (settle_us = 0). uic stays as well: without it the transient's own operating point at zero supply took about 440 Newton iterations with the bench's starting values (tt, case 2), more than the start from zero saves.

The bias nets are labelled in the top cell of the layout, because signoff probes only labelled nets under a layout fault.

The bench on the extracted netlist of the layout with Csu (benches/tia/startup.tcl with signoff's headers, runs of 2026-12-21, the five corners side by side on this 8-core machine with other work running) gave the following. In every window the common mode and the bias nets stayed within 0.04 mV of the operating point. With Csu every case settles later than before, because su must first charge (at most 2.2 us against 0.48 us before), and no row bears on the settling time.

| Corner | idd_op_ma | Case 1 settling (us) | Case 2 settling (us) | Case 3 settling (us) | started | Core time of the three cases (s) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 2.824 | 0.722 | 0 | 1.501 | 1 | 607 |
| ss_cold_low | 2.662 | 1.522 | 0 | 2.172 | 1 | 835 |
| ss_hot_low | 2.742 | 0.323 | 0 | 1.106 | 1 | 511 |
| ff_cold_high | 2.935 | 0.455 | 0 | 1.212 | 1 | 692 |
| ff_hot_high | 2.974 | 0.000 | 0 | 0.378 | 1 | 428 |

On a copy of the netlist without the pull-downs Msu1 and Msu2, the former deck (run through casmire/bench.tcl on 2026-12-20) gave started = 0 at ss_cold_low, where the outputs stayed 636 to 689 mV below the operating point in all three cases, the bias nets up to 326 mV away, and each case drew 0.246 mA in its window. The copy started by leakage at the other four corners. tests/benches.test runs the command bench on both netlists at ss_cold_low, and on a stand-in cell that tests the limits of each window.

### Hand calculations

tests/benches.test runs the decks at tt through casmire/bench.tcl and compares each figure with a calculation from the operating point and the passives of the netlist at the corner (casmire/passive.tcl). The run of 2026-12-20 gave:

| Figure | Calculation | By hand | Simulated | Bound |
| --- | --- | --- | --- | --- |
| zin_100k_ohm | 2 (RF + Zo) / (1 + Gm Zo) with Zo = Ro in parallel with Co | 60.86 ohm | 60.91 ohm | 3 % |
| vn_10m_nv | drain noise of the input halves, mirrors and sinks over Gm, and both RF through RF \|\| Cf over 1 + Gm Zo | 2.37 nV/rtHz | 2.32 nV/rtHz | ratio 0.8 to 1.25 |
| idd_ma | core (tails and sinks) plus iref plus the seven bias branches | 2.72484 mA | 2.72485 mA | 1 % |

The Zin calculation takes Gm = 34.43 mS from the gm bench, the loop gain of 60.96 dB from the loop bench (Ro = A / Gm = 32.4 kohm), RF = 1327 ohm and Co = 2 C2 + C3 = 152.1 pF. Without Co it gives 60.41 ohm. Half the simulated figure, which is what one input against ground would read, fails the comparison, and so does twice the figure. In the noise calculation each device's drain noise (sid at the operating point) reaches the differential output current once, or three times through the 1:3 mirrors for M1b, M2b, M3b and M4b, and is referred to the input by the same Gm. The devices give 1.87 nV/rtHz (the input halves alone 1.25 nV/rtHz) and the two RF 1.45 nV/rtHz. The input capacitance and the fall of Gm above 100 kHz are left out, so the bound is wide, but the simulated figure times 2, 1/2, the square root of 2 or its inverse fails it. The supply bound fails at twice the figure and for the core alone. The branch currents summed here are the ones that tests/tia_op.test holds to their mirrored share of iref.

### Planted fault quarter_input_pair

tests/faults/quarter_input_pair.patch divides the width and the finger count of M1a, M1b, M2a and M2b by four in design/tia/sizing.tcl and design/tia/tia_pair.sch. Its build is `make netlists layout`, which remakes both netlists and both layouts from those files and does not reach the sizing rule, so the patched sizes stay in the copy. The entry names fails = "spec:zin_100k", and signoff runs that row alone on the extraction of the patched layout.

In the signoff run of 2026-12-21 on the layout with the rail grid the fault was caught at ss_hot_low, the one corner where the row is missed. The schematic figures are those of the run of 2026-12-20, before the TIA was laid out, and the layout before the grid gave 112.9 ohm at ss_hot_low:

| Corner | Predicted by the tool (ohm) | Fault on the schematic (ohm) | Fault on the extracted layout (ohm) |
| --- | --- | --- | --- |
| tt | | 76.9 | 78.2 |
| ss_cold_low | | 68.9 | 70.3 |
| ss_hot_low | 107.5 | 104.9 | 107.1 |
| ff_cold_high | | 60.1 | 61.0 |
| ff_hot_high | 105.7 | 90.2 | 91.4 |

At ss_hot_low the prediction is 2.5 % above the schematic's fault run. At ff_hot_high it is 17 % high, about as much as for the clean design (84.2 against 72.7 ohm).
