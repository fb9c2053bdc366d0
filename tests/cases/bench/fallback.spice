* no Newton op, gmin stepping or source stepping, so ngspice goes straight to
* its transient fallback for the op
.options noopiter gminsteps=0 srcsteps=0
