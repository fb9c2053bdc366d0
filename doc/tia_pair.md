# tia_pair, the TIA input array

tia_pair holds the four input halves of the recycling NMOS pair of the TIA. M1a and M1b take inp and M2a and M2b take inn. The four share the tail node as their source and each has its own drain, so the cross-connected halves can feed the 1:K PMOS mirrors of the core. Every device is sg13_lv_nmos with its bulk on vss.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| inp, inn | input | Gates of M1a and M1b, and of M2a and M2b |
| tail | inout | Common source of the four halves |
| d1a, d1b, d2a, d2b | inout | Drains of M1a, M1b, M2a and M2b |
| vss | ground | Substrate ring and dummies |

## Size

Until the sizing tool writes design/tia/sizing.tcl, each half is 320 um wide at L = 0.26 um in 64 fingers of 5 um. The size is provisional, taken from the budget of Casmire architecture (section The TIA, Budgets), which asks about 5.75 mS of each half at gm/ID 18.5 and 125 C. It has not been simulated at that corner. The schematic carries these as the w, l, ng and m attributes of M1a, M1b, M2a and M2b, and layout/tia_pair.tcl carries the same three numbers. A finger must be 1 um or wider and a multiple of 10 nm, and the finger count must split evenly over the two rows. Fingers under about 2.5 um leave no room for the five Metal3 tracks and are refused, which is listed as a miss of the layout tests.

## Layout

The array is two rows of units, one unit of every half in each row, placed in the order M1a M1b M2a M2b in the lower row and M2b M2a M1b M1a in the upper row. Each half then has its centroid at the centre of the array. The generator computes every centroid from the placed units and stops when one lies more than 5 nm from the centre. A two-finger dummy is placed at both ends of each row, with its gate, source and drain covered by Metal1 and tied to the ring. The schematic shows the four dummies as MD1 to MD4 (w = 10 um, ng = 2) with every terminal on vss.

Each unit is drawn by the kit's generator with its gates joined, and its source and drain strips are brought up to Metal2. Five Metal3 tracks run along each row over the diffusion: the tail (1 um wide) on the outer strips of every unit, and one 0.5 um track for each drain on the inner strips. Because the tail takes the outer strips, each drain has one strip fewer than the source and less junction capacitance on the folding node. The gates reach a Metal3 bus over the upper gate strap (inp) or the lower one (inn). Metal4 columns at both ends of the array join the two rows, and every port is labelled on its left column, with vss on the lower side of the ring.

A p+ substrate ring 0.40 um wide, with a contact strip along each side and a 0.30 um Metal1 ring over it, encloses the array at 0.8 um from the devices. Extraction carries no substrate, so LVS cannot see the ring, and layout/check_guard.tcl stands in. It reads the flattened GDS through Magic, checks that the p-diffusion and its Metal1 are closed rings around every gate of the array, at least 0.30 um and 0.16 um wide (a contact with its Activ enclosure, and the Metal1 minimum), with contacts on every side and with vss on the ring's net. The planted fault missing_guard_ring deletes the ring and must make the check report that no guard ring encloses the array.

## Figures

The figures below are from `signoff run signoff/tia.toml` on 2026-12-20 and from the generator's log of the same build.

| Figure | Value |
| --- | --- |
| Outline | 106.1 um x 15.3 um |
| Area (tia_pair.area_um2) | 1628 um2 |
| Extracted wiring capacitance (tia_pair.wiring_fF) | 656 fF |
| DRC with the kit's deck | no violation |
| LVS | 8 devices and 8 ports match |
| Guard ring | 0.40 um p-diffusion, 0.30 um Metal1 on every side, 264 gates enclosed |

The extraction carries capacitance only. The resistance of the tail and drain tracks is not extracted here, and the TIA's own extraction with R and C (see the design review) covers the input routes once the TIA is drawn.
