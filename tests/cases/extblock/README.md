# rppd cases for extblock.py

The `.gdsii` files are GDS streams written by Magic 8.3.629 with the IHP SG13G2 kit from `make_cases.tcl`. They are regenerated in this folder with

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc make_cases.tcl

The repository ignores `*.gds`, so the streams are kept as `.gdsii`. Every resistor is drawn with `bar 0 guard 0`.

| File | Top cell | Contents |
|---|---|---|
| one_rppd.gdsii | one_rppd | one rppd, w 2 l 10 |
| two_rppd.gdsii | two_rppd | rppd w 2 l 10 at the origin, then rppd w 1 l 5 at x = 10 um |
| two_rppd_swapped.gdsii | two_rppd_swapped | the same two resistors, drawn in the other order |
| pair_rppd.gdsii | pair_rppd | one rppd cell (w 2 l 10) placed twice |
| no_rppd.gdsii | no_rppd | one rhigh, w 1 l 5, and no rppd |
| flat_rppd.gdsii | flat_rppd | one_rppd's resistor flattened into the top cell |

`not_gds.txt` is a plain text file, not a GDS stream. The tests run `readout.py`, which lists the EXTBlock polygons of every cell, and `drop_layer.py`, which clears one layer from a copy of a case, through `klayout -b`.
