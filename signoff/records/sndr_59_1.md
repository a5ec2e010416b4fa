# SNDR 59 dB, attempt 1: twice the rppd area a string unit

The string unit went from 2.9 x 5.04 um (14.6 um2) to 4.1 x 7.23 um (29.6 um2) in
scripts/gen_rdac.py. The length comes from an operating point of one unit at tt (474.2 Ohm at
both sizes), so R_total stays at 15.17 kOhm and the string's power is unchanged. The model's unit
sigma falls from 0.437 % to 0.298 %. The copies were made from the working tree of commit
bc2640e (with an uncommitted change to urbsar/powerbench.py, which the model bench does not
read). In the attempt's copy and in a reference copy the rdac's [[cell]] entry is removed from
signoff/urbsar.toml, so both simulate the rdac's schematic, which has no wire loads.

| Corner | Run | SNDR | msb_settling | Load on vrefn at tap 16 | INL met by 95 % |
|---|---|---|---|---|---|
| tt | reference | 58.59 dB | 0.0260 LSB | 495 fF | 1.03 LSB |
| tt | larger units | 59.05 dB | 0.0291 LSB | 506 fF | 0.71 LSB |
| ss_cold | reference | 58.55 dB | 0.0195 LSB | 413 fF | 1.04 LSB |
| ss_cold | larger units | 59.03 dB | 0.0214 LSB | 422 fF | 0.73 LSB |
| ff_hot | reference | 58.37 dB | 0.0262 LSB | 529 fF | 1.03 LSB |
| ff_hot | larger units | 58.85 dB | 0.0298 LSB | 540 fF | 0.71 LSB |

The larger units gain about 0.47 dB at every corner and reach 59 dB at tt and ss_cold, but not
at ff_hot (0.15 dB short). The unchanged copy with the drawn rdac gives 58.60, 58.56 and
58.37 dB at tt, ss_cold and ff_hot, and the model on its block figures with the larger unit
gives 59.05, 59.03 and 58.86 dB. The units' own capacitance adds 9 to 12 fF on vrefn, and the
worst MSB trial at ss_cold grows by about 10 %. On the drawn rdac that trial reads 0.070 LSB, so
a redrawn string would leave about 0.08 LSB against the 0.25 LSB row (an estimate).

The rows of signoff/rdac.toml need the layout and were not run. layout/rdac.py reads the unit
size from the netlist, so a redraw is `make layout extracted`, DRC, LVS, `make rules`, `signoff
run signoff/rdac.toml` and the converter's benches on the new extraction. The kit's PCell grows
from 3.3 x 6.26 um to 4.5 x 8.45 um and the unit pitch from 3.8 to 5.0 um, so the string with its
two dummies spans 170 um against the 159.5 um width of the present cell. The cell grows to about
171 x 79 um, about 1,200 um2 (10 %) more. The switches are unchanged, and only the longer wires
add to the mux's on-resistance.

Each figure comes from the model bench (200 draws), run in each copy at tt, ss_cold and ff_hot:

    python3 scripts/gen_rdac.py
    signoff sim signoff/urbsar.toml model --corner CORNER --out build/work/NAME_CORNER
