# SNDR 59 dB, attempt 3: larger string units with the preamp lever

This attempt joins the two levers. The string unit is 4.1 x 7.23 um (R_total unchanged at
15.17 kOhm), the preamp's tail mirror has twelve units, and the band-limit capacitor is 3.0 um or
4.5 um, with the decision instants moved earlier as in attempt 2. The copies were made from the
working tree of commit bc2640e (with an uncommitted change to urbsar/powerbench.py, which the
model bench does not read). The rdac, preamp, latch and bias entries are removed from
signoff/urbsar.toml in every copy, so only the array is extracted. The reference copy keeps the
old sizes and widens the trim run's end staircases to 56 mV. Its trim run at ss_cold stopped
once on a too small time step, and the bench's own rerun, moved by half a step, gave the figures.

| Corner | Run | SNDR | msb_settling | Comparator estimate | Reference node |
|---|---|---|---|---|---|
| tt | reference | 58.36 dB | 0.026 LSB | 159.2 uV | 83.2 uV |
| tt | 3.0 um | 59.13 dB | 0.030 LSB | 126.0 uV | 80.4 uV |
| tt | 4.5 um | 59.40 dB | 0.042 LSB | 102.7 uV | 71.0 uV |
| ss_cold | reference | 58.38 dB | 0.019 LSB | 140.2 uV | 99.5 uV |
| ss_cold | 3.0 um | 59.14 dB | 0.024 LSB | 107.6 uV | 94.6 uV |
| ss_cold | 4.5 um | 59.40 dB | 0.042 LSB | 86.2 uV | 80.5 uV |
| ff_hot | reference | 58.08 dB | 0.026 LSB | 179.0 uV | 88.2 uV |
| ff_hot | 3.0 um | 58.88 dB | 0.030 LSB | 142.8 uV | 85.9 uV |
| ff_hot | 4.5 um | 59.14 dB | 0.038 LSB | 119.5 uV | 77.8 uV |

With the 4.5 um capacitor the model reaches 59 dB at every corner, 0.14 dB over at ff_hot. With
3.0 um it misses at ff_hot by 0.12 dB. The slower preamp also filters the reference node's
noise, which is why that term falls with the larger capacitor. Scaling the attenuation for the
preamp's added 10 fF, which the decks leave out, lowers the SNDR by 0.02 dB at most.

The costs are those of the two levers: about 1,200 um2 more rdac, which must be drawn again,
10.3 uW more at tt, and about 15 mV of trim range on the drawn latch at ss_cold. The earlier
decision instants cost the MSB trials most. On the drawn rdac the 4.5 um setting alone gave
0.119 LSB at ss_cold against 0.070 LSB, and the larger units add about 10 % to that. The
schematic comparator is noisier than the drawn one (159.2 against 136.2 uV at tt). The model on
the drawn baseline's block figures, with the larger unit and the comparator's estimate scaled by
the same relative fall, gives 59.34, 59.25 and 59.15 dB (3.0 um) and 59.49, 59.40 and 59.28 dB
(4.5 um) at tt, ss_cold and ff_hot. That holds only if the redrawn preamp keeps the schematic's
relative reduction, and the instants must be fitted again from the levels waveforms.

Each figure comes from the model bench (200 draws), run in each copy at tt, ss_cold and ff_hot:

    python3 scripts/gen_rdac.py
    signoff sim signoff/urbsar.toml model --corner CORNER --out build/work/NAME_CORNER
