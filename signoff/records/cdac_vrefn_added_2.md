# vrefn_added, second layout

Row: vrefn_added of signoff/cdac.toml, at most 25 fF.

What was drawn: each bit's four switches as one group under that bit's exit from the array,
the PMOS row over the NMOS row with the drains on one Metal2 bar each, the vrefn and vrefp straps
on Metal3 between the two rows, and the logic in three row pairs at most 60.7 um wide. Every
transistor finger was simulated as extracted, one device a finger.

Commit: f6796bf.

| Corner | vrefn_added |
|---|---|
| tt | 44.5 fF |
| ss_cold | 47.0 fF |
| ff_hot | 42.1 fF |

Run: signoff run of signoff/cdac.toml on commit f6796bf, 2026-12-25.
