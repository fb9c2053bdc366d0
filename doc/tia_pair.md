# tia_pair, the TIA input array

tia_pair holds the four input halves of the recycling NMOS pair of the TIA. M1a and M1b take inp and M2a and M2b take inn. The direct halves M1a and M2a share the tail node taila, and the mirrored halves M1b and M2b share tailb, so each pair of halves has its own tail device in the TIA (Mta and Mtb). Each half has its own drain, so the cross-connected halves can feed the 1:K PMOS mirrors of the core. Every device is sg13_lv_nmos with its bulk on vss.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| inp, inn | input | Gates of M1a and M1b, and of M2a and M2b |
| taila | inout | Common source of the direct halves M1a and M2a |
| tailb | inout | Common source of the mirrored halves M1b and M2b |
| d1a, d1b, d2a, d2b | inout | Drains of M1a, M1b, M2a and M2b |
| vss | ground | Substrate ring and dummies |

## Size

The generator reads the sizes from design/tia/sizing.tcl, which the sizing tool writes. A script can name another file by setting the Tcl variable pair_sizing before it sources layout/tia_pair.tcl, as the layout tests do. The file is Tcl, so it is evaluated in a safe interpreter with a limit on the command count, and only its variable sizes is read. Each entry gives the cell, the device type, the total width w in um, the length l, the finger count ng and the multiplier m of one instance, as in the schematic.

The generator stops with a reason unless the following hold:

- The file exists and sets sizes, with an entry for each of M1a, M1b, M2a and M2b.
- Each entry is an sg13_lv_nmos of the cell tia_pair with m = 1.
- M1a and M2a are equal in w, l and ng, and so are M1b and M2b.
- The direct and mirrored halves have the same length and the same finger width (w / ng).
- Both finger counts split evenly over the eight units that each half has (four in each row).
- The finger width is 1 um or more and a multiple of 10 nm.

The direct and mirrored halves may differ in finger count. The sizing of 2026-12-20 gives M1a and M2a 1600 um in 320 fingers and M1b and M2b 800 um in 160 fingers, all at L = 0.26 um; the layout tests use a smaller fixture (tests/cases/layout/sizing.tcl). Without design/tia/sizing.tcl the generator stops.

## Layout

The array is two rows of units with four units of every half in each row, placed in the order M1a M2a M1b M2b M2b M1b M2a M1a, twice over, in the lower row and M2a M1a M2b M1b M1b M2b M1a M2a, twice over, in the upper row. A unit holds an eighth of the fingers of its half, so the direct units are wider than the mirrored ones when the direct halves are larger. Each row is mirrored about its middle, so every half has its centroid at the centre of the array, and the upper row swaps the two halves of each pair, so M1a and M2a, and M1b and M2b, take the same places over the two rows. A drop along the tail tracks, which is not a linear gradient, then reaches both halves of a pair alike. The earlier order (M1a M1b M2a M2b, and the reverse in the upper row) put M1b in the middle and M2b at both ends, and its tailb drop gave the extracted block a systematic offset of +1.76 mV (doc/tia.md, section Layout cost). The generator computes every centroid from the placed units and stops when one lies more than 5 nm from the centre. A two-finger dummy is placed at both ends of each row, with its gate, source and drain covered by Metal1 and tied to the ring. The schematic shows the four dummies as MD1 to MD4 (w = 10 um, ng = 2) with every terminal on vss.

Each unit is drawn by the kit's generator with its gates joined, and its source and drain strips are brought up to Metal2. Six Metal3 tracks run along each row over the diffusion: taila and tailb on the even strips of the units (M1a and M2a on taila, M1b and M2b on tailb), and one track for each drain on the odd strips. The even strips include both outer strips of a unit with an even finger count, so each drain then has one strip fewer than its source and less junction capacitance on the folding node. The tracks start at 1 um for the tails and 0.5 um for the drains with 0.3 um between them. When they do not fit over the strip, the space drops to 0.24 um and the widths shrink, with each tail track taking twice the share of a drain track. With 5 um fingers the tails are 0.865 um and the drains 0.425 um wide. With the six tracks at 0.2 um and 0.24 um, fingers of 2.8 um are the narrowest that build, and 2.7 um fingers are refused with the strip length they lack. The layout tests keep cases at 2.5 um and 1 um, which fail for this reason.

The gates reach a Metal3 bus over the upper gate strap (inp) or the lower one (inn). Metal4 columns 1 um wide for inp, inn, taila, tailb and the four drains run at both ends of the array and join the two rows, each track meeting its column through two via3 cuts side by side (four on the tail tracks). Every port is labelled on its left column, with vss on the lower side of the ring.

A p+ substrate ring 0.40 um wide, with a contact strip along each side and a 0.30 um Metal1 ring over it, encloses the array at 0.8 um from the devices. Extraction carries no substrate, so LVS cannot see the ring, and layout/check_guard.tcl stands in. It reads the flattened GDS through Magic, checks that the p-diffusion and its Metal1 are closed rings around every gate of the array, at least 0.30 um and 0.16 um wide (a contact with its Activ enclosure, and the Metal1 minimum), with contacts on every side and with vss on the ring's net. The planted fault missing_guard_ring deletes the ring, and the check on the flattened tia, where the array is placed, must report that no guard ring encloses it.

## Figures

The figures below are from `signoff run signoff/tia.toml` on 2026-12-21 with the installed sizing, from the generator's log of the same build and from `make geometry` of the same day.

| Figure | Value |
| --- | --- |
| Outline | 351.0 um x 15.3 um |
| Area (tia_pair.area_um2) | 5385 um2 |
| Extracted wiring capacitance (tia_pair.wiring_fF) | 2706 fF |
| DRC with the kit's deck | no violation |
| LVS | 8 devices and 9 ports match |
| Guard ring | 0.40 um p-diffusion, 0.30 um Metal1 on every side, 968 gates enclosed |

The extraction of tia_pair alone carries capacitance only. The TIA places the array as its own cell, and its extraction with R and C carries the resistance of the array's tracks and of the routes to it (doc/tia.md, section Layout).
