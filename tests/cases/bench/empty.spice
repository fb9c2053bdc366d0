* an empty netlist for the header tests
