# Casmire

Casmire sizes 1.2 V baseband amplifiers on IHP SG13G2 from gm/ID tables, proves the sizes against ngspice, and carries each sized block through xschem, Magic layout and sign-off. The first block is the baseband TIA of a four-path notch filter, the second a rail-to-rail class-AB buffer. Both must hold their specification from 1.08 V to 1.32 V and from -40 C to 125 C.

The device tables are built from ngspice sweeps of the kit's models and read by casmire/table.tcl (doc/tables.md). `bin/casmire size tia` sizes the TIA from its specification (signoff/tia.limits.toml) and design choices (design/tia/choices.tcl), and writes the sizes into the xschem schematics (doc/tia.md). The whole TIA is laid out from those sizes by layout/tia.tcl, which places the input array tia_pair (layout/tia_pair.tcl) as its own cell, and layout/extblock.py adds the EXTBlock layer that Magic leaves out of rppd. The guard rings of the input array and of the PMOS well are held by the project's own geometry check, layout/check_guard.tcl. Every other deliverable of Casmire architecture is listed in signoff/pending until it is built.

## Commands

| Command | Action |
| --- | --- |
| `make` | Builds the device tables into build/tables/, sizes the TIA into build/sizing/tia/, netlists the schematics into build/netlist/ and draws the layouts into build/gds/ |
| `make sizing` | Runs `bin/casmire size tia`, which prints its predictions corner by corner and writes sizing.tcl and the sized schematics into build/sizing/tia/ |
| `make sizing-install` | Copies the sizing into design/tia/, to be committed; signoff's rebuilt check holds the committed files equal to the ones CI writes |
| `make tables` | Builds the ten gm/ID tables only (build times in doc/tables.md) |
| `make bench` | Prints the table build, load and lookup times, the memory of one sizing's tables and the sizing time |
| `make op` | Runs the operating point of the TIA schematic at the five locked corners and holds every device's saturation margin |
| `make predict` | Runs `bin/casmire predict tia`, which looks up every MOS of design/tia/sizing.tcl in the tables and compares ID, gm and gds with an ngspice op at the five locked corners (doc/tia.md); `make check` runs it after the build |
| `make benches` | Simulates the sized TIA (Zin, noise, supply, loop gain, transconductance) at the five locked corners into build/benches/tia/figures.tcl; `tclsh benches/tia/compare.tcl` then holds the tool's predictions against them |
| `make layout` | Draws tia_pair and tia through Magic into build/mag/ and writes build/gds/tia_pair.gds and build/gds/tia.gds (the latter with EXTBlock added); the log prints each matched group's worst centroid, the input route resistances and the outline |
| `make trace` | Runs `signoff sim` for the supply bench at tt, which extracts the layout, then benches/tia/trace.tcl, which splits the extraction's cost on Zin, gain, phase margin, supply and offset by net group into build/trace/tia/trace.txt (doc/tia.md, section Layout cost) |
| `make offset-hand` | Computes the TIA's offset sigma at tt by hand from the schematic's op and the kit's mismatch parameters (doc/tia.md, section Offset by hand) |
| `make geometry` | Runs layout/check_guard.tcl on tia_pair, on the input array's ring as placed in tia, and on the n-tap ring of the PMOS well |
| `make check` | Builds the tables, runs the unit tests, `make`, the prediction proof, the guard-ring checks and `signoff run signoff/tia.toml`, then prints signoff/pending |

`make check` is the test command, and CI (.ci/run) runs nothing else. The unit tests end with a line `N passed, N failed`. A failing case listed in tests/misses.txt is reported but does not fail the run.

## Tools

| Tool | Use |
| --- | --- |
| `signoff` | The project's sign-off: DRC and LVS with the kit's decks, extraction, the specification's benches at the locked corners, the planted faults and the lock. Its last line is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| xschem 3.4 | Schematics and symbols, netlisted in batch with design/xschemrc |
| ngspice 45 | Simulation with the kit's models |
| Magic 8.3 | Layout, through the kit's device generators and magicrc |
| KLayout 0.30 | The kit's DRC deck, run by signoff, and the EXTBlock step layout/extblock.py |
| tclsh 8.6 with tcllib | The tool, the project's checks and the unit tests |

The kit is read from $PDK_ROOT/ihp-sg13g2 (PDK_ROOT defaults to /opt/pdk in CI). xschem writes no netlist when $HOME/.xschem is missing, so CI creates it.

## Sign-off

signoff/tia.toml includes signoff/tia.limits.toml, the project's copy of the locked specification, and lists the cells with their layout and schematic. The locked files are copied with `rsync -rl --exclude pending ../shared/lock/ .` and committed. signoff/pending is the one list of what is not met or not built. A row under which nothing fails is removed, so a row once met fails CI when it is missed again.

## Design documents

Casmire architecture describes the blocks, the tool and the flow, and the statement of work gives the client's requirements. doc/design_review.rst holds the project's table of the faults found in that architecture and what covers each of them, doc/tia.md describes the TIA and doc/tia_pair.md its input array. doc/ci.md gives the stages of CI, the cores each stage uses and their times on two and eight cores.
