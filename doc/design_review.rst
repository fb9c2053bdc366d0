Design review
=============

This table records the faults found in Casmire architecture, the plan of the
project. Each row gives the case that fails, its severity, the fix that the
plan now carries, and the test or run that covers it.

The input array tia_pair has its schematic and layout, DRC and LVS by the
``signoff`` command, and the project's guard-ring check
(layout/check_guard.tcl). The device tables are built by ``make tables``
and read by casmire/table.tcl. The TIA is sized by ``bin/casmire size tia``
and simulated at the five locked corners by ``make benches``. Where the
covering test or run does not exist, the row says so and names the row of
signoff/pending under which it stays open.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - The recycling core was given 1.9 mA. By KCL every core variant
       (recycling, plain folded cascode, complementary) draws at least
       2 gm/(gm/ID) from vdd. A constant-gm bias on rppd changes gm by a
       factor of 1.22 between ss_hot_low (286 ohm/sq) and ff_hot_high
       (234 ohm/sq, 170 ppm/K), so the 21 mS that meets Zin at ss_hot_low
       costs 3.0 to 3.4 mA in the core at ff_hot_high.
     - high
     - Every current is mirrored from a 20 uA reference at a new iref pin,
       constant over temperature and trimmed to 2 % by the bias of a later
       release. The locked corners set iref_scale to 0.98 at ss and 1.02 at
       ff. The current is budgeted as 2 gm/(gm/ID) plus overhead at
       ff_hot_high, and the claim that recycling halves the current is
       withdrawn.
     - In part. benches/tia/run_op.tcl prints, at every locked corner, the
       core current of the schematic against 2 gm/(gm/ID) and the overhead.
       Its run of 2026-12-20 gave 2.85 mA in all at ff_hot_high. The study
       of the variants is not built yet (casmire:study:tia), nor are the
       supply and zin benches (tia:spec:supply_current, tia:spec:zin_100k).
   * - 2
     - Headroom was worked out with the VGS of 1 um devices (0.39 V and
       0.49 V). At L = 0.26 um, ss, -40 C and gm/ID 20 the NMOS needs 0.465
       to 0.48 V and the PMOS 0.52 V. With VCM at 0.55 VDD that leaves the
       tail 0.11 to 0.16 V, and at L = 0.13 um the tail is in triode.
     - high
     - VGS is read from the ss, -40 C tables at each device's L and VSB.
       VCM rises to about 0.62 VDD, the input L is 0.18 um or more, and the
       tool keeps every device 50 mV above saturation at every locked
       corner.
     - In part. ``bin/casmire size tia`` computes every device's VDS less
       the model's vdss (a column of the tables) at each locked corner and
       keeps 50 mV. VCM now comes from a replica of the input half over
       Rv, not from a fraction of VDD (doc/tia.md). ``make op`` holds the
       sized schematic to the same margins at the five corners. Two
       exceptions stand, both named in casmire:sizing:tia: the cascodes of
       the mirror diodes (Mcb1, Mcb2) leave saturation at ff_hot_high, and
       diode-connected devices are held only above their saturation
       voltage. The crossing study is not built yet
       (casmire:crossings:tia).
   * - 3
     - The tables ended at VSB = 0.4 V, but the input pair's source sits at
       0.43 to 0.53 V at ff_hot_high, so every candidate was refused there.
     - high
     - VSB runs from 0 to 0.8 V in 0.1 V steps (about 615,000 points a
       table, 3 minutes on two cores). A lookup off the grid ends the run
       and names the device, the corner and the coordinate.
     - The tables reach VSB = 0.8 V, and tests/table.test holds that a
       coordinate just past each edge of every dimension is refused with
       the device, corner and coordinate. tests/size.test evaluates the
       installed sizing at ff_hot_high and holds the input halves' VSB
       inside the grid.
   * - 4
     - A C2 of 30 pF written as one cap_cmim 141 um square breaks MIM.g,
       which allows 5,625 um2 a device. Drawn as four units against one
       schematic device it fails LVS, because netgen merges parallel MIM
       devices by area and perimeter within 1 %.
     - high
     - The tool writes cap_cmim with m units of at most 75 um square, and
       the layout generator draws exactly m units.
     - In part. tests/passive.test holds that a C2 of 30 pF gives four
       units of at most 75 um square, and the sizing writes C2 as eight
       units of 75 um. DRC and LVS of the TIA wait for its layout
       (casmire:layout:tia).
   * - 5
     - The start-up bench ramped VDD over 100 us but stopped at 50 us, when
       VDD is only 0.54 to 0.66 V, so started was 0 at every corner. A dead
       operating point would also have matched a dead transient.
     - high
     - Each ramp runs to its end plus 50 us. started is judged over the
       last 10 us against the operating point of the same corner through
       labelled nets, and that operating point must not be the zero-current
       state.
     - Not built yet. The signoff row starts at five corners, and a bench
       test with a circuit that does not start, which must print 0
       (tia:spec:starts).
   * - 6
     - The fault swapped_table_columns could not fail. ``casmire predict``
       compared predictions stored at sizing time with the netlist, so the
       damaged table was never read.
     - high
     - ``casmire predict`` evaluates every device afresh from build/tables
       at the stored sizes and voltages. The fault swaps the data under an
       intact header and must produce miss lines. A header with swapped
       names is refused by the reader, which a separate test checks.
     - The [[fault]] entry swapped_table_columns of signoff/tia.toml
       remakes the tt NMOS table with the id and gm data exchanged under an
       intact header, and ``bin/casmire predict tia`` fails on it with miss
       lines at tt (signoff run of 2026-12-20). tests/predict.test holds
       the proof's limits, its floor for devices that are off, its reading
       of signoff/pending and one prediction against a direct lookup in the
       table. tests/table.test holds that a header naming gm before id is
       refused.
   * - 7
     - The phase margin at ff_cold_high came out near 53 deg. The check
       used typical values (25 mS, 79 pF), while that corner has gm of 30 to
       35 mS, RF and cmim 10 % low, and a gm path that lags 14 deg at
       87 MHz.
     - high
     - Every stability and ratio line is budgeted at its binding corner
       with that corner's passives. The tool adds the folding and mirror
       poles from the table capacitances, and Co is about 84 pF a side
       (C2 about 42 pF).
     - In part. The tool predicts the phase margin at every corner with the
       corner's passives, the mirror and folding-node poles and Cf. At
       ff_cold_high it predicted 58.7 deg and the loop bench measured
       60.8 deg (benches/tia/compare.tcl after ``make benches``,
       2026-12-20). The signoff rows wait for the loop bench in signoff
       (tia:spec:phase_margin, tia:spec:zin_ratio).
   * - 8
     - At L = 0.13 um the open-loop gain is about 49 dB. The
       2 RF/(1 + A) term then adds 14 ohm and Zin at ss_hot_low reaches
       99 ohm, or 104 ohm when the PMOS gds is replaced by the NMOS gds.
     - high
     - The Zin expression keeps the 2 RF/(1 + A) term. The input L is
       0.18 um or more, the gain is 55 dB or more at ss_hot_low, and the Zin
       and gain rows must hold in both gds predictions.
     - In part. tests/size.test holds the Zin expression against the hand
       calculation 2 (RF + Ro) / (1 + gm Ro). The tool predicts Zin and
       gain with the table gds and with the NMOS gds for every PMOS, and
       the sizing meets both: 87.5 and 100.0 ohm at ss_hot_low, where the
       zin bench measured 85.4 ohm (2026-12-20). The signoff rows wait for
       the benches in signoff (tia:spec:zin_100k, tia:spec:dc_gain).
   * - 9
     - A C2 of 40 pF needs about 27,000 um2 of MIM in units spaced by MIM.b
       and MIM.c, which is more than the 20,000 um2 of the stretch row before
       any device is placed.
     - medium
     - The plan states that the row is out of reach with this Co. MIM units
       may be placed over devices, and the row is printed as unmet with the
       best figure.
     - Not built yet. The stretch row area (casmire:stretch:tia:area).
   * - 10
     - A [[rebuilt]] entry for .sch files that ``make`` rewrites in place
       compares each file with itself and can never fail.
     - medium
     - Sizing writes to build/sizing/, ``make sizing-install`` updates
       design/, and [[rebuilt]] compares the committed files with the built
       ones.
     - signoff/tia.toml has [[rebuilt]] entries that hold the committed
       design/tia/sizing.tcl, tia.sch and tia_pair.sch equal to the ones
       that CI writes into build/sizing/tia.
   * - 11
     - An NMOS input pair cannot feed NMOS 1:K mirrors, so the recycling
       mirrors must be PMOS.
     - medium
     - The topology text is corrected to PMOS mirrors.
     - In part. The TIA schematic draws the 1:3 mirrors in PMOS (M3a, M3b,
       M4a, M4b), and its netlist runs the operating point above. Its LVS
       waits for the TIA layout (casmire:layout:tia).
   * - 12
     - In the buffer at ss_cold_low and 1.08 V, short pairs leave a gap.
       The NMOS pair needs 0.58 V and the PMOS pair works only below
       0.43 V, so mid-supply, where gain_error is measured, is served by
       neither. A class-AB reference of two diodes and a current source
       needs 1.16 V.
     - high
     - Pair L of 0.5 um or more, tails of 0.1 V or less, a class-AB
       reference of one VGS and one saturation voltage, and a prediction of
       the gain error at mid-supply at ss_cold_low by the tool.
     - Not built yet. The signoff row gain_error at ss_cold_low
       (buffer:spec:gain_error, casmire:sizing:buffer), and the swing bench
       sweeping through the gap (casmire:stretch:buffer:swing_high,
       casmire:stretch:buffer:swing_low). Case 3 below shows that this fix
       does not reach the floating transistors.
   * - 13
     - In Tcl the tables of one sizing take about 1.1 to 1.7 GB, and each
       candidate needs about 1,300 lookups.
     - medium
     - Goals of 5 s to load a table, 3 GB in all and 10 s for one sizing.
       The search is kept to a few hundred candidates with closed forms.
     - In part. ``make tables`` writes a binary form of each table, which
       loads in 0.4 s; the six tables of a sizing loaded in 2.4 s and held
       0.36 GB (2026-12-20). The search ranks 144 candidates in 24 groups
       and took 9.5 to 12.7 s after loading in three runs with other jobs
       on the machine, at and over the 10 s goal (casmire:sizing:tia).
   * - 14
     - Once C2 is floating, the common-mode loop sees only wiring
       capacitance at the outputs.
     - medium
     - Two small capacitors from the outputs to vss are added to C2 and
       sized by the tool for the common-mode loop.
     - In part. C3 and C4 are two 75 um units each (17 pF) and Cs1, Cs2
       are 15 um square. The common-mode loop is not predicted by the tool
       and waits for the loop bench (tia:spec:cm_phase_margin); doc/tia.md
       gives the simulated figures.

The first review also reported, from its own probes, that the table build
time and the noise at 10 MHz close. It did not put numbers on the buffer's
budgets, and it estimated the CI time by stage only.

Cases of the second review
--------------------------

A second review raised three cases by reading the plan. Each was then
checked with the shortest hand calculation or simulation that decides it.
The simulations are the probe decks under char/probes/, run with ngspice 45
and the kit models on 2026-12-20. A case that holds is a real fault.

.. list-table::
   :header-rows: 1
   :widths: 4 26 30 10 20 10

   * - Case
     - Failing case
     - Check and result
     - Holds
     - Fix
     - Pending row
   * - 1
     - Extraction with capacitance only hides the resistance of the input
       routes. The Zin budget gives 93 ohm differential at ss_hot_low
       against the specification's 100 ohm, which leaves 3.5 ohm a side
       for the wiring that carries the port current.
     - Hand calculation from the kit's sheet resistances. A 100 um route
       2 um wide on Metal2 adds 6.7 ohm a side at ss_hot_low, which takes
       Zin to about 106 ohm.
     - yes
     - The TIA is extracted with R and C (parasitics = "rc") and zin_100k
       is held on that netlist. The input routes get the resistance budget
       given below.
     - casmire:layout:tia, tia:spec:zin_100k
   * - 2
     - When iref arrives after VDD with the outputs at 0 V, the recycling
       core can hold itself off. The input halves are off, the PMOS mirrors
       are fed only by them, and the CMFB can only turn the sinks off.
     - Common-mode half circuit of the core. At ss_cold_low the outputs are
       still at 11 mV at the end of a 155 us run and the core draws
       0.14 nA, so started is 0. Leakage starts the core after 2.6 ms. At
       ff_hot_high it starts by itself within 0.15 us.
     - yes, at ss_cold_low
     - A static start-up path, now in the schematic, and a startup bench
       that applies iref after VDD, as given below.
     - tia:spec:starts
   * - 3
     - The floating NMOS of the buffer's class-AB control has its source on
       the NMOS output gate, so its gate sits at the output VGS plus its own
       VGS, with body effect, above vss. The floating PMOS mirrors this
       below vdd.
     - Stack of an output device and a floating device at ss_cold_low,
       gm/ID about 17.5, L 0.5 um. The NMOS stack is 0.92 V and fits. The
       PMOS stack is 1.12 V, more than the 1.08 V supply.
     - yes, for the PMOS half
     - The rule for release 3 given below.
     - casmire:sizing:buffer

Case 1: resistance of the input routes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The port current flows from each input pin to the node where RF joins the
input net, and the wiring on that stretch adds its resistance to each side
of Zin, so a resistance R a side adds 2 R to the differential figure. The
sheet resistances below are those of the kit's Magic extraction rules, in
the typical set and in the high-resistance corner set, and the minimum
widths are those of the kit's KLayout DRC deck. The sheet resistances carry
no temperature coefficient. The calculation assumes 0.3 %/K, a usual value
for aluminium wiring that is not taken from the kit, which raises them by a
factor of 1.3 at 125 C.

.. list-table::
   :header-rows: 1

   * - Layer
     - Typical (ohm/sq)
     - High corner (ohm/sq)
     - Minimum width (um)
   * - Metal1
     - 0.110
     - 0.135
     - 0.16 (M1.a)
   * - Metal2 to Metal5
     - 0.088
     - 0.103
     - 0.20 (Mn.a)
   * - TopMetal1
     - 0.018
     - 0.021
     - 1.64 (TM1.a)
   * - TopMetal2
     - 0.011
     - 0.0145
     - 2.00 (TM2.a)
   * - Via1 to Via4, one cut
     - 9 ohm
     - 20 ohm
     -
   * - TopVia1, one cut
     - 2.2 ohm
     - 4.0 ohm
     -
   * - TopVia2, one cut
     - 1.1 ohm
     - 2.2 ohm
     -

The routes below are 100 um long. The figures at ss_hot_low use the high
corner values raised by 1.3. Zin is the budget's 93 ohm plus twice the
route resistance. The calculation was made by hand on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Route
     - Resistance a side (ohm)
     - Zin differential (ohm)
   * - 2 um at 0.1 ohm/sq, as the case was raised
     - 5.0
     - 103
   * - Metal2, 2 um, typical at 27 C
     - 4.4
     - 101.8
   * - Metal2, 2 um, ss_hot_low
     - 6.7
     - 106.4
   * - Metal1, 2 um, ss_hot_low
     - 8.8
     - 110.6
   * - TopMetal1, 3 um, ss_hot_low
     - 0.91
     - 94.8
   * - TopMetal2, 2 um, ss_hot_low
     - 0.94
     - 94.9

The case holds. A lower-metal route of ordinary width fails zin_100k at
ss_hot_low, and extraction with capacitance only would not show it.

The budget for the input routes is 1 ohm a side at ss_hot_low, from the
input pin to the point where RF joins the input net, vias included. On a
100 um route this takes TopMetal1 of 3 um or wider, or TopMetal2 of 2 um or
wider. Metal2 to Metal5 would need 13.4 um. A single Via1 to Via4 cut is
20 ohm at the high corner, so one via level alone would need more than 20
cuts in parallel to stay inside the whole budget. RF therefore joins the
input net at the pin, on the pin's own metal, and the via stacks down to
the gates are placed after that point. From there to the gates the route
carries only gate current and is outside the budget.
The TIA is extracted with R and C (parasitics = "rc"), and zin_100k is
judged on that netlist. The TIA is not built, so the case stays open under
casmire:layout:tia and tia:spec:zin_100k.

Case 2: start-up of the recycling core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the outputs at 0 V the inputs are also at 0 V, because RF carries no
DC current and the inputs have no other DC path. The input halves then have
no gate drive whatever the tail does, the PMOS mirrors carry only what the
halves carry, and the CMFB sees the outputs below VCM and turns the sinks
off. Nothing in the plan's topology sources current into the outputs in
that state.

The probe holds one side of the core in common mode: the tail mirrored from
iref, the two input halves, the 1:3 PMOS mirror (in common mode the crossed
mirror of the other side carries the same current), both cascodes, the
output sink, RF, and the input and common-mode capacitances (0.7 pF and
2 pF). The CMFB is an ideal loop around a replica of the sink whose output
stays between 0 V and twice the replica voltage, so it can only turn the
sink off while the output is low. VDD ramps in 1 us, iref steps in at 5 us,
and the outputs are held at 0 V until then. The reference state is the
operating point found with the outputs set near VCM. The transient is run
without and then with a start-up path, an inverter on the output that pulls
the PMOS mirror diode while the output is low. started is 1 when the output
averaged over the last 10 us is within 20 mV of the reference state and that
state draws more than 100 uA. The settling time is counted from the arrival
of iref to the last crossing 20 mV below the reference.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low
     - ff_hot_high
   * - Output at the reference state (vout_op_v, V)
     - 0.669
     - 0.818
   * - Core current of one side at the reference state (icore_op_ua, uA)
     - 761
     - 1024
   * - No start-up path, output over 145 to 155 us (vout_end_v, V)
     - 0.011
     - 0.818
   * - No start-up path, core current over 145 to 155 us (icore_end_ua, uA)
     - 0.00014
     - 1024
   * - No start-up path, started
     - 0
     - 1
   * - No start-up path, settling time (settle_us, us)
     - 2618 (5 ms run)
     - 0.15
   * - With start-up path, started
     - 1
     - 1
   * - With start-up path, settling time (settle_startup_us, us)
     - 0.008
     - 0.008
   * - Start-up device current at the reference state (startup_leak_na, nA)
     - 0.00056
     - 121

The ss_cold_low column comes from char/probes/recycling_start.sp, except the
settling time without a start-up path, which comes from
char/probes/recycling_start_long.sp. The ff_hot_high column comes from
char/probes/recycling_start_ff_hot.sp. All three were run on 2026-12-20.

The case holds at ss_cold_low. The core stays off for the whole startup
bench window and starts only after about 2.6 ms, once leakage has lifted
the outputs far enough for the common-mode path through RF to take over. A
higher output raises the inputs through RF, which raises the mirror current
and lifts the output further. At ff_hot_high leakage starts the core within
0.15 us. The escape time depends
on the balance of leakage currents at the outputs, which the probe's ideal
CMFB and bias sources do not model, so 2.6 ms is an estimate only.

The TIA must contain a static start-up path that feeds the PMOS mirrors or
the outputs while the output common mode is low, and that turns off in
normal operation. The startup bench must run, at every locked corner, a case
with iref applied after VDD and the outputs at 0 V when iref arrives, in
addition to the two VDD ramps. The start-up path must not move the
operating point. In the probe the output with the path enabled is within
1 mV of the output without it at both corners, and the start-up device
carries 121 nA at ff_hot_high against a core current of 1 mA a side.

The TIA schematic now holds such a path. A detector (Msd) holds the gate of
two pull-downs (Msu1, Msu2) low while the sensed output common mode is high,
and a weak pull-up (Mpu) biased from iref turns them on while it is low, so
they draw current from the mirror diodes. char/probes/tia_late_iref.sp runs
the schematic at ss_cold_low with iref arriving 4 us after VDD and the
outputs at 0 V. On 2026-12-20 the output crossed 0.6 V at 5.12 us, as iref
finished its 0.1 us rise, and averaged 0.661 V over 50 to 60 us, the operating-point value,
with 1.807 mA drawn. The same run with the detector tied off stayed at
0.04 V. The startup bench and its row are not written yet, so the case
stays open under tia:spec:starts.

Case 3: stack of the floating class-AB transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each half of the probe holds an output device as a diode and a floating
device of the same type as a diode on top of it, with its source on the
output gate and its bulk on the rail so that body effect counts. All devices
have L of 0.5 um and run at gm/ID of about 17.5. A third branch puts the
floating PMOS in its own n-well tied to its source. Headroom is VDD less a
saturation voltage of 0.1 V for the bias source less the stack. The figures
come from char/probes/classab_stack.sp, run on 2026-12-20 at ss_cold_low
(process ss, -40 C, VDD 1.08 V).

.. list-table::
   :header-rows: 1

   * - Figure
     - NMOS half
     - PMOS half
     - PMOS in its own well
   * - Output device VGS (V)
     - 0.433
     - 0.520
     - 0.520
   * - Floating device VGS (V)
     - 0.486
     - 0.601
     - 0.520
   * - Output device gm/ID (1/V)
     - 17.7
     - 17.5
     - 17.5
   * - Floating device gm/ID (1/V)
     - 17.3
     - 17.4
     - 17.5
   * - Stack (stack_n_v, stack_p_v, stack_p_own_well_v, V)
     - 0.919
     - 1.121
     - 1.039
   * - Headroom (headroom_n_mv, headroom_p_mv, headroom_p_own_well_mv, mV)
     - 61
     - -141
     - -59

The case holds for the PMOS half. Its stack needs 1.12 V below vdd, more
than the whole supply, and its own well still leaves it 59 mV short. The
NMOS half fits with 31 mV inside the 0.95 V budget. The fix for finding 12,
a class-AB reference of one VGS and one saturation voltage, does not help
here, because the gates of the floating transistors themselves sit two VGS
from their rail.

The rule for release 3 is that the tool budgets the output device VGS plus
the floating device VGS, with body effect, to 0.95 V or less at
ss_cold_low for both halves, or that the buffer uses a floating control
whose gate bias does not stack two VGS. A lower current density and an own
well for the floating PMOS both shorten the stack, but only the own well was
simulated. The buffer is not built, so the case stays open under
casmire:sizing:buffer.

Findings of the TIA schematic
-----------------------------

Drawing the TIA and running its operating point at the locked corners
(benches/tia/run_op.tcl and the probes named below, 2026-12-20) showed
three more faults of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The budget takes Ci as 0.7 pF with the gates, 2 C1 and wiring. A
       table lookup at the operating point gives about 0.55 pF of gate
       capacitance (overlaps included) for each 320 um half at L = 0.26 um,
       and each input drives two halves, so the gates alone are about
       1.1 pF a side. The phase margin line, wc RF Ci of 0.38 or less, then
       needs more Co than the 84 pF of the budget.
     - high
     - The tool takes Ci from the table capacitances of the sized input
       halves, and sizes Co and RF from that.
     - Not built yet (casmire:sizing:tia, tia:spec:phase_margin).
   * - 16
     - The halves of the recycling pair see different drain voltages: the
       direct halves sit below the folding node and the mirror halves below
       a PMOS diode. At L = 0.26 um the direct half carries 361 uA and the
       mirror half 257 uA at tt, so the output branches carry less than
       half the tail current and the half-circuit gm falls to 21.4 mS at
       ss_hot_low against the 23 mS that the Zin row needs.
     - high
     - The tool predicts each half at its own drain voltage, and the
       sizing raises gm or the input L until Zin holds at ss_hot_low.
     - Not built yet (casmire:sizing:tia, tia:spec:zin_100k).
   * - 17
     - With every output sink under common-mode control, the common-mode
       loop had 26 dB of gain, crossed at 65 MHz and had no phase margin
       at tt (-2 deg), and the schematic oscillated after start-up. The
       1 pF capacitors from the outputs to vss of the first drawing were
       far too small, and the sense resistors add a pole at the CMFB input.
     - high
     - Capacitors of 6.3 pF from each output to vss, 0.15 pF across each
       sense resistor, and sinks of L = 0.5 um under the CMFB diode.
       The probe then gives 59 to 77 deg at the five corners.
     - In part. char/probes/tia_cm_loop.sp; the signoff row waits for the
       loop bench (tia:spec:cm_phase_margin).

Findings of the simulation of the first schematic
-------------------------------------------------

The provisional schematic was simulated at the five locked corners with
decks written apart from the project (Casmire design review, section
Simulation of the first schematic, findings 15 to 25). Each of its findings
is entered here under the project's next number, with the review's own
number in brackets. The sized schematic of 2026-12-20 answers most of them;
its figures are in doc/tia.md.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18 (15)
     - Zin at 100 kHz was 131.9 ohm at ss_hot_low. The half circuit gave
       16.9 mS, 79 % of gm1a + 3 gm2b, because the mirrors gave 2.43
       instead of 3 and the folding node passed 91 % of its current.
     - high
     - The tool solves the core from the tables with every device at its
       own voltages and carries the mirror and folding-node losses into
       Gm. Cascodes under the mirror diodes hold their VSD.
     - benches/tia/compare.tcl: Gm predicted 24.4 mS, measured 24.98 mS,
       and Zin predicted 87.5 ohm, measured 85.4 ohm at ss_hot_low
       (2026-12-20). The signoff row waits for the zin bench in signoff
       (tia:spec:zin_100k).
   * - 19 (16)
     - The tail mirror ratio ran from 55.6 to 71.2 over the corners because
       the tail's VDS followed VCM, a fraction of VDD, so ff_hot_high spent
       current that ss_hot_low lacked.
     - high
     - VCM is the drop of a copy of iref across Rv plus the VGS of a
       replica of the mirrored input half, so the tails sit near the drop
       across Rv at every corner and near the reference's own VDS. Each
       pair of halves has its own tail, so the split no longer follows the
       drain voltages.
     - The supply predicted at ff_hot_high is 2.884 mA and the supply bench
       measured 2.885 mA (2026-12-20), against 2.672 mA at ss_hot_low. The
       signoff row waits for the supply bench in signoff
       (tia:spec:supply_current).
   * - 20 (17)
     - The phase margin was 43.1 deg at ff_cold_high. C1 added about 1 pF
       to each half's input on top of 1.1 pF of gates.
     - high
     - Ci holds the gates of the sized halves, C1 and the wiring
       allowance. C1 is 6 um square.
     - Predicted 58.7 deg, measured 60.8 deg at ff_cold_high (2026-12-20).
       The signoff row waits for the loop bench in signoff
       (tia:spec:phase_margin).
   * - 21 (18)
     - The noise at 10 MHz was 4.30 nV/rtHz at ss_hot_low. The port noise
       rises with Zin at 10 MHz, so more C2 for the phase margin raises it.
     - medium
     - The tool predicts the noise of the input halves, mirrors, sinks and
       resistors for every candidate together with the phase margin.
     - Predicted 3.54, measured 3.43 nV/rtHz at ss_hot_low (2026-12-20).
       The signoff row waits for the noise bench in signoff
       (tia:spec:noise_10m).
   * - 22 (19)
     - The tables hold one 5 um finger and scale by W, while one 10 um
       finger carries 5 % more current per um at L = 0.13 um.
     - medium
     - The tool writes every MOS in fingers of 5 um.
     - design/tia/sizing.tcl (every MOS has w a multiple of 5 um over ng),
       and ``bin/casmire predict tia``, which holds every device against the
       operating point at the five corners (doc/tia.md).
   * - 23 (20)
     - Even after four changes the phase margin stayed under 55 deg at four
       corners, because Gm at ff_cold_high is 1.6 times that at ss_hot_low
       and C2 buys margin only by raising the noise.
     - high
     - A feedback capacitor Cf across each RF, in the tool's feedback factor
       and feedback impedance. The sizing chose 75 um square units.
     - The loop bench breaks RF and Cf together and measured 59.8 to
       66.3 deg at the five corners (2026-12-20). tests/loop.test covers a
       Cf left unbroken.
   * - 24 (21)
     - With Cf, Zin at ss_hot_low was still 108.9 ohm, because ss_hot_low
       drew 2.34 mA and ff_hot_high 2.94 mA.
     - high
     - As 19, and the sizing spends the current that the narrower spread
       frees on the input halves (1600 and 800 um).
     - As 18 and 19.
   * - 25 (22)
     - No sizing of the buffer's floating class-AB control fits 0.95 V at
       ss_cold_low with the floating PMOS's well on vdd.
     - high
     - The floating PMOS gets its own well tied to its source.
     - Not built yet (casmire:sizing:buffer).
   * - 26 (23)
     - The output common-mode window was narrow (0.566 to 0.642 V at
       ss_hot_low), and a VCM at a fixed fraction of VDD put the tail or
       the NMOS stack into triode at some corner.
     - high
     - The tool solves every device's margin at every corner for each
       candidate and chooses the drop across Rv among its search values.
       vbnc is referred to the same node vr through the replica cascode
       Mbn, so the sinks' VDS follows VCM.
     - ``make op`` at the five corners (doc/tia.md), with the exceptions of
       casmire:sizing:tia.
   * - 27 (24)
     - With unequal halves each sink carries K I1b - I1a, a small difference
       of large currents, and the output sat up to 94 mV from VCM.
     - high
     - The tool solves the output common mode from the loop's own currents,
       and sizes the loop's diode Md at the sinks' density for half the
       loop's tail, so the pair sits balanced. A fixed part of each sink was
       tried and dropped, because it left a zero-current state that the
       start-up path did not leave (doc/tia.md).
     - The predicted output common mode lies within 16 mV of VCM at every
       corner (design/tia/sizing.tcl). The startup bench waits
       (tia:spec:starts).
   * - 28 (25)
     - Cf was in neither the budget nor the model, and |Zin| with and
       without it differs by up to 7.2 dB near 50 MHz.
     - high
     - Cf is in the tool's feedback factor, feedback impedance and Zin.
     - The Verilog-A model is not written yet (tia:spec:model_zin).

Findings of the start-up bench on the extracted TIA
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - On the extracted block at ss_cold_low the start-up loop (su, Msu1
       and Msu2, the mirror diodes, the outputs, Rs and Cs, Msd) oscillated
       with a period of about 0.43 us while the 100 us supply ramp passed
       0.48 to 0.60 V. su swung between 0.18 and 0.46 V, and the case alone
       took 2,144 time points and 20 minutes of one core, near signoff's
       30 minutes for a run that holds all three cases on its one core.
       The schematic rang once and settled.
     - high
     - Csu, a cap_cmim of 58 um square (about 5 pF) from su to vss, makes
       su the loop's dominant pole. The same case then takes 440 time
       points and about 5 minutes.
     - tia:spec:starts at the five locked corners; the start-up runs of
       2026-12-21 in doc/tia.md (section Start-up).

Findings of the documents
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The ports table did not say that the phase-margin rows are met with
       the input port open. A capacitive source can fail the 55 deg row at
       ff_hot_high.
     - medium
     - The ports table states it.
     - No bench loads the port.

Running the probes
------------------

Every probe is a plain ngspice deck with a title line, and it prints its
figures as ``name = number``. It runs from char/probes with the kit's
.spiceinit read where it lies, so no kit file is copied into the tree:

.. code-block:: sh

   cd char/probes
   SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 \
       ngspice -b classab_stack.sp

A copy of that .spiceinit beside the deck works the same way, but must not
be committed. Each deck sets ``num_threads=1`` and its temperature with
``.temp``, and none uses ``reset``.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - Run time
   * - classab_stack.sp
     - ss_cold_low
     - under 1 s
   * - recycling_start.sp
     - ss_cold_low
     - about 2 s
   * - tia_late_iref.sp (reads build/netlist/tia.spice)
     - ss_cold_low
     - about 10 s
   * - tia_cm_loop.sp (reads cmnet.spice, made by the sed line in its
       comments; the corner lines are edited for the other corners)
     - tt
     - under 1 s
   * - recycling_start_long.sp
     - ss_cold_low
     - about 35 s
   * - recycling_start_ff_hot.sp
     - ff_hot_high
     - about 2 s
