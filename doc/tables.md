# Device tables

The sizing tool reads every transistor quantity from gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, one table for each device and each corner of cornerMOSlv.lib (tt, ss, ff, sf and fs). `make tables` builds the ten tables into build/tables/DEVICE_CORNER.tbl, each with its binary form DEVICE_CORNER.bin beside it, and `make` and `make check` build them first. Each table is one ngspice run of char/sweep.sp in its own folder under build/char/, with a copy of the kit's .spiceinit, PDK=ihp-sg13g2 and one thread, and `make -j` runs them side by side. char/write_table.tcl turns the run's output into the text table, and `tclsh char/write_table.tcl -binary TABLE` then reads that table with the text reader and writes the binary form.

## Grid

Every table holds one device of W = 5 um and one finger, so a lookup scales by W.

| Dimension | Values |
| --- | --- |
| Temperature (C) | -40, 27, 125 |
| L (um) | 0.13, 0.18, 0.26, 0.36, 0.5, 0.72, 1.0, 1.5, 2.0, 3.0 |
| VSB (V) | 0 to 0.8 in 0.1 V steps |
| VDS (V) | 0 to 1.32 in 40 mV steps |
| VGS (V) | 0 to 1.32 in 20 mV steps |

A table holds 615,060 points. The deck sweeps VGS and VDS in one nested DC analysis for each temperature, L and VSB. The temperature and the save list are given again after every `reset`, because ngspice drops both there. PMOS tables use the NMOS sign convention: the grid is VSG, VSD and VBS, and ID is positive.

## Quantities

| Column | Unit | Operating-point parameter of the PSP device |
| --- | --- | --- |
| id | A | ids |
| gm | S | gm |
| gds | S | gds |
| gmb | S | gmb |
| cgg | F | cgg + cgsol + cgdol |
| cgs | F | cgs + cgsol |
| cgd | F | cgd + cgdol |
| cdd | F | cdd + cgdol + cjd |
| vth | V | vth |
| sid | A2/Hz | sid, the thermal noise current density |
| sfl | A2/Hz | sfl, the flicker noise current density at 1 Hz |
| vdss | V | vdss, the saturation voltage |

The model reports the intrinsic capacitances alone, so the overlap capacitances and the drain junction are added in the deck. At W/L = 5/0.26 um, VGS = 0.5 V and VDS = 0.6 V (tt, 27 C) the intrinsic cgg is 6.6 fF against 12.7 fF with the overlaps, which an AC run of the same device gives as well (probe run on 2026-12-20). Note that cdd holds the junction of a single-finger drain, which overstates the drain capacitance of a device with shared diffusions.

vdss is the quantity that the operating-point bench subtracts from VDS for the saturation margin. The PSP model reports the vds and vdss of a PMOS as positive numbers in the device's own sense, so vdss is stored as ngspice gives it and is positive in both tables (0.085 to 0.92 V in the NMOS tt table and 0.079 to 0.79 V in the PMOS tt table of 2026-12-20). Against an ngspice op of the same device, a lookup off the grid gave 0.29431 V against 0.29429 V for the NMOS (0.26 um, 0.71 V, 0.86 V, 0.35 V, 27 C) and 0.21777 V against 0.21766 V for the PMOS (0.5 um, VSG 0.55 V, VSD 0.74 V, VBS 0.45 V, 125 C). tests/table.test holds both points to 2 %.

## File format

A table is plain text. The header names the kit, the device, the corner, the md5 checksum of the kit's model files (cornerMOSlv.lib, sg13g2_moslv_mod.lib, sg13g2_moslv_parm.lib and the two PSP models), the width and finger count, each grid, the order of the dimensions (temp, l, vsb, vds, vgs, the last fastest) and the columns. The line `data` is followed by one line a point with the gate sweep value and the twelve quantities, in five significant digits.

casmire/table.tcl reads a table whole. It refuses a table of another kit, device, corner, model checksum, column order, dimension order or finger count, a header key given twice, a row with a missing or extra field, a field that is not a decimal number or does not fit a double, a wrong number of rows, and every row whose gate value differs from the VGS grid. Each refusal names the file and, where there is one, the line.

A decimal number is an optional sign, an integer part without leading zeros, an optional fraction and an optional exponent (0.5, -1.7731e-14 and 1e-300 are read, 010, 00.5, 0b1, 0o7, 0x1F, nan and inf are refused). Tcl itself would read 010 as 8, 0b1 as 1 and 1e400 as infinity, so the reader scans every megabyte of data for letters, leading zeros, positive exponents of three digits and runs of twenty digits before the fields are converted, and checks a chunk with any of them field by field. A field beyond the range of a double (1e400, 1.8e308) is refused, while a field below it is read as the nearest double (1e-400 as 0).

## Binary form

The binary form holds the same data as its text table, as the doubles in the byte order of the machine that wrote it, in the layout the reader keeps in memory (13 doubles a point, points in the order of the text). It loads in well under a second, against about 10 s for the text. It is written only from a table that the text reader has loaded in full, and it is read back through every check before `make tables` accepts it.

The file begins with its own header lines, then the header of its text table line for line (from `casmire device table 1` to `columns`), then the line `data` and the doubles.

| Line | Value |
| --- | --- |
| casmire binary table 1 | Title and format version |
| byte_order | littleEndian or bigEndian, as Tcl reports the machine |
| rows | Number of points (615,060) |
| fields | Doubles a point (13) |
| data_crc32 | CRC-32 of the data bytes, as `zlib crc32` gives it |
| text_bytes | Size of the text table in bytes |
| text_md5 | md5sum of the text table |

`::casmire::table::load` reads a path that ends in .bin as a binary table and any other path as text, so a caller picks the form by the name it passes. A binary table must have its text table beside it (X.tbl for X.bin). The reader checks the text header inside the binary form exactly as it checks a text table (kit, device, corner, models checksum, grid, order, columns and fingers), and then checks that the text table has the recorded size and md5 checksum, that its header equals the copy line for line, that the byte order is that of this machine, that rows and fields agree with the grid and the column list, that the data hold exactly rows times fields doubles, and that their CRC-32 is the recorded one. A binary table that is missing or fails any of these is refused with its path and the reason, and the message says to delete it and run `make tables`. It is never replaced by its text table, because a silent fall-back would cost a sizing a minute. A .bin that is newer than its .tbl is not rebuilt by make, so a damaged one must be deleted first.

## Lookup and solve

`lookup` interpolates in all five dimensions between the neighbouring grid points, except in L below 0.5 um. id, gm, gds, gmb, sid and sfl are interpolated as logarithms where all neighbours are positive, because a linear step of 20 mV misses the exponential current of weak inversion by several percent. The capacitances, vth, vdss and any quantity with a neighbour at or below zero are interpolated linearly. vth and vdss are the only quantities that are not scaled by W. A coordinate outside the grid is refused with the device, the corner, the dimension and the range.

Below 0.5 um, L must be one of the grid lengths (0.13, 0.18, 0.26, 0.36 or 0.5 um, each within 1e-9 um). Any other L there is refused with the device, the corner, the L and the two grid lengths around it, and `solve` refuses it the same way. Interpolation between the short grid lengths misses ngspice by up to 12 % (see the comparison below), so the tool is held to the lengths that were simulated. From 0.5 um to 3.0 um, L is interpolated. The bound is held in the variable grid_only_below of casmire/table.tcl.

`solve` finds the VGS that gives a wanted gm/ID or ID/W at one L, VDS, VSB and temperature by bisection. gm/ID is searched on the branch where it falls with VGS, above its peak. A gm/ID above the peak, or an ID/W outside the currents of the VGS grid, is refused.

tests/table.test compares four points halfway between grid points in VGS, VDS and VSB with an ngspice op of the same device, against limits of 1 % for ID and gm and 5 % for gds. The errors below come from a run of the same four points on the tables of 2026-12-20.

| Point (L, VGS, VDS, VSB, temperature) | gm/ID (1/V) | ID error | gm error | gds error |
| --- | --- | --- | --- | --- |
| NMOS tt, weak (0.26 um, 0.25 V, 0.62 V, 0.15 V, 27 C) | 29.3 | -0.11 % | -0.37 % | -0.24 % |
| NMOS tt, moderate (0.26 um, 0.39 V, 0.50 V, 0.25 V, 27 C) | 17.4 | -0.50 % | -0.41 % | -0.66 % |
| NMOS tt, strong (0.26 um, 0.71 V, 0.86 V, 0.35 V, 27 C) | 5.4 | -0.07 % | -0.06 % | +0.02 % |
| PMOS tt (0.5 um, VSG 0.55 V, VSD 0.74 V, VBS 0.45 V, 125 C) | 9.1 | -0.20 % | -0.16 % | -0.17 % |

tests/lookup_ngspice.test takes four points where interpolation in L missed ngspice in an earlier draw of 48 random points, and compares lookups at L between grid lengths and at the grid lengths on either side with ngspice ops of the same device (one run for each corner), against the same limits. The errors below come from a run of tests/lookup_ngspice.test on 2026-12-20 on the tables of that day. The lookups at L between grid lengths were made with the bound lowered to zero, and every one misses. At the grid lengths, three of the eight lookups are outside the 1 % limit for ID or gm, with errors of up to -1.33 % in gm. These three points lie at -40 C with VGS halfway between two gate steps, and a probe run at L = 0.18 um (tt, -40 C) gave errors of 0.1 % in ID when VGS was moved to 0.40 or 0.42 V and near 1 % when VDS or VSB was moved onto the grid instead, so the residue comes from the 20 mV gate step and not from L. The lookup at 0.6 um, above the bound, is off by -1.88 % in ID and -1.02 % in gm, outside the 1 % limit for both.

| Point (VGS, VDS, VSB, temperature) | L (um) | ID error | gm error | gds error |
| --- | --- | --- | --- | --- |
| NMOS tt (0.41 V, 0.65 V, 0.13 V, -40 C) | 0.22, between grid lengths | -12.14 % | -10.16 % | -11.58 % |
| | 0.18 | -1.01 % | -1.33 % | -1.41 % |
| | 0.26 | -0.78 % | -0.60 % | -0.96 % |
| | 0.6, interpolated above the bound | -1.88 % | -1.02 % | -0.64 % |
| NMOS ff (0.37 V, 0.65 V, 0.49 V, -40 C) | 0.22, between grid lengths | -12.43 % | -12.23 % | -12.58 % |
| | 0.18 | -0.80 % | -1.33 % | -1.04 % |
| | 0.26 | -0.99 % | -1.04 % | -1.30 % |
| NMOS ss (0.34 V, 1.17 V, 0.17 V, 27 C) | 0.43, between grid lengths | -3.64 % | -2.83 % | -3.43 % |
| | 0.36 | -0.08 % | -0.16 % | -0.16 % |
| | 0.5 | -0.07 % | -0.08 % | -0.15 % |
| PMOS tt (VSG 0.63 V, VSD 0.49 V, VBS 0.32 V, 27 C) | 0.155, between grid lengths | +4.33 % | +4.37 % | +9.64 % |
| | 0.13 | -0.22 % | -0.17 % | -0.10 % |
| | 0.18 | -0.21 % | -0.15 % | -0.05 % |

## Benchmark

`make bench` prints the build time that each table rule recorded, the time to load each of the six tables of one sizing (tt, ss and ff of both devices) in both forms, the memory of a process that holds the six binary tables, and the lookups a second at a point off the grid in L, VGS, VDS and VSB. The run of 2026-12-20 on this 8-core machine, after the ten tables were built with `make -j8 tables` (2 min 2 s for all ten, with the binary forms), printed the figures below. Other jobs were running on the machine at the time.

| Figure | Measured | Goal |
| --- | --- | --- |
| Build of one table | 50 to 61 s, eight at once on 8 cores | |
| Binary form of one table | 10 to 12 s | |
| Load of one table, binary | 0.38 to 0.45 s | 5 s |
| Load of one table, text | 8.3 to 10.2 s | |
| Memory with six tables | 0.36 GB resident, 0.36 GB peak | 3 GB |
| Lookups | 3,400 a second | |

| Table | Binary load (s) | Text load (s) |
| --- | --- | --- |
| sg13_lv_nmos tt | 0.40 | 10.0 |
| sg13_lv_nmos ss | 0.42 | 8.3 |
| sg13_lv_nmos ff | 0.40 | 8.7 |
| sg13_lv_pmos tt | 0.38 | 9.1 |
| sg13_lv_pmos ss | 0.45 | 10.2 |
| sg13_lv_pmos ff | 0.42 | 10.1 |

The text load misses the goal by a factor of two, because Tcl spends most of the time turning 8 million decimal fields into doubles and checking the gate value of every row. The binary form meets it, so a sizing should load the .bin files. Of the binary load, about 0.3 s is the md5sum of the text table. The lookup rate varied between 3,400 and 6,000 a second on either form in repeated runs while the machine was shared, against 6,600 in the earlier run with one column fewer. The build on two cores (4 min 13 s for all ten, against a target of 4 minutes) was measured before the vdss column and the binary forms were added and was not repeated.
