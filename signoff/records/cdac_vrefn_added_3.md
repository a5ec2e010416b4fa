# vrefn_added, third layout

Row: vrefn_added of signoff/cdac.toml, at most 25 fF.

What was drawn: the second layout with vrefp on Metal1 under a 0.3 um vrefn strap, both straps
narrowed, and the switch block brought up to the array. This is the drawing that the array
still has.

Commit: 88cfd1d.

| Corner | one device a finger (commit 88cfd1d) | fingers merged (commit 6865e13) |
|---|---|---|
| tt | 42.8 fF | 32.73 fF |
| ss_cold | 45.3 fF | 35.16 fF |
| ff_hot | 40.4 fF | 30.28 fF |

Runs: signoff run of signoff/cdac.toml on commit 88cfd1d, 2026-12-25, for the first column.
For the second, `signoff sim signoff/cdac.toml cdac_vrefn --corner CORNER` at each corner on
commit 6865e13, 2026-12-25, whose layout/cdac.py draws the same geometry, with the extraction's
fingers merged by scripts/merge_fingers.py as every configuration now simulates it.

At tt bp4 alone carries 12.4 fF to vss and bp3 8.0 fF, mostly in the Metal4 exits through the
dummy ring and the drain bars, while the array's own plates, lines and buses carry 15.5 fF and
its top plate 7.2 fF. That leaves under 2 fF of the 25 fF budget for the switches' wiring, so
the row is out of reach for this array. The converter's msb_settling row, which the 15 kOhm
string holds (0.110 LSB at ss_cold in the CI run of commit 7b9b850), judges what the excess costs.
