# CI

CI runs `bash .ci/run` in a fresh clone with an empty HOME. The script installs the Debian packages that the project uses, checks that every tool is on the PATH and that the kit lies under PDK_ROOT, creates $HOME/.xschem and runs `make check`, the test command of the README. `make check` prints each stage as it starts, with the seconds since its own start, and signoff prints the time of each of its checks.

Every stage uses the cores that the process may use (its CPU affinity, as `nproc` and signoff read it), and every ngspice runs with one thread:

| Stage | Cores |
| --- | --- |
| tables | `make -j` with one ngspice for each of the ten tables |
| unit tests | tests/all.tcl runs as many test files at once as there are cores |
| build | `make -j` for the sizing, the netlists and the two layouts |
| signoff | one tool or simulation on each core; a command bench is one run on one core, so benches/tia/startup.tcl runs its three cases one after another |

## Stage times

| Stage | 2 cores | 6 cores | 8 cores |
| --- | --- | --- | --- |
| install | 0 s | 0 s | 0 s |
| tables | 318 s | 106 s | 116 s |
| unit tests | 195 s | 138 s | 136 s |
| build | 91 s | 99 s | 98 s |
| prediction proof | 5 s | 5 s | 5 s |
| guard ring | 166 s | 122 s | 138 s |
| signoff run tia | 3,389 s | 1,668 s | 1,588 s |
| total | 4,164 s (69.4 min) | 2,138 s (35.6 min) | 2,081 s (34.7 min) |
| verdict | SIGNOFF OPEN, 806 unit tests passed | SIGNOFF OPEN, 806 unit tests passed | SIGNOFF OPEN, 806 unit tests passed |

The two- and six-core runs are `bash .ci/run` with CI=true and an empty HOME in fresh clones of main at 42ad447, side by side on this 8-core machine on 2026-12-21, one under `taskset -c 0,1` and one under `taskset -c 2-7`, with nothing else running after their first minute. The 8-core run is the same on a fresh clone of main at 9f28eb0, which adds only this page and a sentence of the README, alone on the machine later that day. signoff prints the time of each of its checks, and some of them overlap:

| signoff check | 2 cores | 6 cores | 8 cores |
| --- | --- | --- | --- |
| lvs | 36 s | 28 s | 30 s |
| drc | 94 s | 53 s | 60 s |
| pex | 151 s | 111 s | 119 s |
| spec (zin, loop, noise, supply, startup at five corners, offset with 40 samples) | 3,024 s | 1,365 s | 1,328 s |
| faults (four) | 364 s | 302 s | 258 s |

The spec check is counted in core time. In the two-core run a corner of the loop bench took about 150 s of one core, of the noise bench about 185 s (most of it the sparse solver's ordering, doc/tia.md section Sign-off benches), and of the startup bench 408 to 684 s, or 1,028 s at ss_cold_low, where case 2 ran a second time (doc/tia.md section Start-up). Before the start-up loop got Csu, case 2 of the startup bench alone took 20 minutes of one core at ss_cold_low, and the three cases started at once whatever the cores, which is how a clean clone of main at 6c7e46b on two cores (2026-12-21) ran out of signoff's 30 minutes a run (5,548 s in all, SIGNOFF FAIL).

All three runs ended with SIGNOFF OPEN: every row but model_zin, whose Verilog-A model is not written yet and which stands in signoff/pending, was met, and the four faults were caught. In all three the startup bench ran case 2 at ss_cold_low a second time after a stop with too small a step (doc/tia.md, section Start-up). CI's limit is 120 minutes for one run.
