* no Newton op, so ngspice reaches the op by gmin stepping
.options noopiter
