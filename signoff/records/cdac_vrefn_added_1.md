# vrefn_added, first layout

Row: vrefn_added of signoff/cdac.toml, the capacitance that vrefn charges with every plate on it
and both taps moving, extracted array less schematic, at most 25 fF.

What was drawn: the first drawing of layout/cdac.py. The 32 units on a 4 x 8 common-centroid
grid inside a ring of dummies on vss, the bit switches and their logic in rows 141 um wide under
the array, every source and drain finger on its own Metal2 stub to a channel track, and the
vrefn and vrefp straps 1.0 um wide, then 0.6 um wide. Every transistor finger was simulated as
extracted, one device a finger.

Commit: 2c80a44.

| Corner | vrefn_added |
|---|---|
| tt | 64.1 fF (64.8 fF with the 1.0 um straps) |
| ss_cold | 66.5 fF |
| ff_hot | 61.7 fF |

Run: signoff run of signoff/cdac.toml on commit 2c80a44, 2026-12-25.

At tt the array's own plates, Metal4 lines and Metal3 buses carried 15.5 fF (13.0 fF of it to the
substrate), the switch area's bottom-plate nets 17.4 fF to vss and 10.5 fF to gate and logic
nets, the vrefn strap 11.8 fF to the supplies and 7.5 fF to gate nets, and the top plate's path
about 6.8 fF.
