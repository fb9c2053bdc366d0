# TIA

The TIA is the baseband transimpedance amplifier of the four-path notch filter, a fully differential recycling folded cascode with RF from each output back to its input, C1 across the inputs and C2 across the outputs. Its schematic is design/tia/tia.sch with the symbol design/tia/tia.sym. The sizes in it are provisional, worked out by hand from the device tables and the operating point, until the sizing tool writes them.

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
| Input array | xpair (tia_pair: M1a, M1b on inp, M2a, M2b on inn) | NMOS pair split in halves, tail from Mt |
| Recycling mirrors | M3b, M3a, M4b, M4a | PMOS 1:3 mirrors. M1b feeds M3b, whose copy M3a drives the folding node x2; M2b feeds M4b, whose copy M4a drives x1. |
| Cascodes | Mc1, Mc2 (PMOS), Mn1, Mn2 (NMOS) | Fold the branch currents to the outputs |
| Sinks | Mk1, Mk2 | Output sinks, all under common-mode control |
| Reference and tail | Mr, Mt | iref into the diode Mr, mirrored 1:62 into the tail |
| Cascode biases | Mb1, Mq1, Mq2, Mb2, Mpd, Mps, Mbn | vbpc from a replica of the PMOS cascode over a triode device (Mq1), vbnc from a diode at low current density |
| Common-mode feedback | Rs1, Rs2, Cf1, Cf2, Ma, Mb, Mct, Mla, Mlb, Mlm, Md, Rt, Rb | Outputs sensed through two rppd of about 100 kohm, compared with VCM from an rppd divider at 0.62 VDD, the difference mirrored into the diode Md that drives the sinks |
| Start-up | Msd, Mpu, Msu1, Msu2 | While the sensed common mode is low, Msu1 and Msu2 draw current from the mirror diodes |
| Feedback network | RF1, RF2, C1, C2, C3, C4 | RF about 1.3 kohm, C2 42 pF floating in five 75 um units, C3 and C4 6.3 pF to vss for the common-mode loop |

The recycling core draws the tail current through the pair and the same again through the output branches, so the core current is about twice the tail current. The sinks carry no fixed share because a fixed share of the branch current left the common-mode loop without range at the corners where the halves of the pair split their current unevenly. With all of the sink current under control, the loop needs the 6.3 pF capacitors from the outputs to vss and the small capacitors across the sense resistors for its phase margin.

The start-up path answers the case of iref arriving after VDD with the outputs at 0 V. The inputs then sit at 0 V through RF, the pair is off and the mirrors carry nothing. Mpu, biased from iref, pulls the gate of Msu1 and Msu2 up while the detector Msd sees a low common mode, and the two pull-downs start the mirrors. In normal operation Msd holds the gate near 0 V and the path draws about 2 uA (tt, same run).

## Operating point

benches/tia/op.sp feeds the block from vdd and iref (20 uA times iref_scale) with the inputs open, and prints the output common mode, VCM, the supply current, the half-circuit transconductance and the saturation margin (VDS less the model's saturation voltage) of every transistor. `make op` runs it at the five locked corners through benches/tia/run_op.tcl, and `signoff sim signoff/tia.toml op --schematic` gives the same figures. tests/tia_op.test holds the margins at ss_cold_low, the common mode at tt and ss_cold_low, VCM and the overhead current against hand calculations, and the margin of the tail against a lone copy of the tail device simulated at the same voltages.

The run of 2026-12-20 printed the figures below.

| Corner | Output CM (V) | VCM (V) | Supply (mA) | Core (mA) | 2 gm/(gm/ID) (mA) | gm of the half circuit (mS) | Least margin |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.749 | 0.743 | 2.280 | 2.050 | 2.419 | 27.8 | 50 mV or more |
| ss_cold_low | 0.661 | 0.668 | 1.807 | 1.610 | 2.027 | 29.3 | 50 mV or more |
| ss_hot_low | 0.682 | 0.668 | 2.220 | 2.005 | 2.330 | 21.4 | Mc1, Mc2 at -36 mV, Ma at -4 mV, Mb at 20 mV |
| ff_cold_high | 0.824 | 0.817 | 2.468 | 2.215 | 2.611 | 35.5 | 50 mV or more |
| ff_hot_high | 0.855 | 0.817 | 2.849 | 2.583 | 2.825 | 25.3 | Mc1, Mc2 at 17 mV |

The least margin leaves out Msd, a switch, and Mq1, which the cascode bias runs in triode on purpose. At the two hot corners the PMOS cascodes and the CMFB pair lack headroom, and at ss_hot_low the half-circuit gm is below the 23 mS that the Zin budget asks. The core draws 15 to 20 % less than 2 gm/(gm/ID), because the direct halves of the pair, at a higher drain voltage, carry more current than the mirrored halves. These are left to the sizing tool and stay on its pending row.

## Probes

| Probe (run on 2026-12-20) | Result |
| --- | --- |
| char/probes/tia_late_iref.sp, ss_cold_low, iref 4 us after VDD, outputs at 0 V | Output at 0.6 V at 5.12 us, 0.661 V and 1.807 mA over 50 to 60 us |
| char/probes/tia_cm_loop.sp, common-mode loop broken at the gate of Ma | 20 to 30 dB at DC, crossing at 28 to 58 MHz, phase margin 59 deg (ff_cold_high) to 77 deg (ss_hot_low) |

Neither is a sign-off figure. The startup, loop, zin, noise and supply benches are not written yet and their rows stay in signoff/pending.
