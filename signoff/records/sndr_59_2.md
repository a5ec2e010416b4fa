# SNDR 59 dB, attempt 2: the preamp's tail current and band limit

On the drawn cells the decision noise at the input is 132.9, 120.8 and 146.1 uV from the preamp,
30.0, 28.4 and 33.0 uV from the latch and 76.3, 91.4 and 80.9 uV from the reference node at tt,
ss_cold and ff_hot. With the comparator's term at zero the model gives 59.23, 59.08 and
59.13 dB (200 draws; 60 draws read about 0.2 dB lower at ss_cold), so this lever alone cannot
reach 59 dB at ss_cold.

The preamp's tail mirror went from eight to twelve units (xmt at w=60u ng=12, about 27 uA in
place of 18 uA at tt) with the loads kept. Sixteen units leave the pair out of saturation at
ff_hot (gain 3.2). The band-limit capacitor went from 2.4 um to 3.0 um, and in a second setting
to 4.5 um. The decision instants in benches/decision.inc moved earlier by the growth of the
preamp's one-pole time constant from .noise (0.10, 0.24 and 0 ns at tt, ss_cold and ff_hot for
3.0 um, and 0.98, 1.51 and 0.63 ns for 4.5 um). The copies were made from the working tree of
commit bc2640e (with an uncommitted change to urbsar/powerbench.py, which the model bench does
not read). The preamp, latch and bias entries are removed from signoff/urbsar.toml in every
copy. The schematic latch's trim reaches -41.1 mV at ff_hot, past the trim run's -40 mV
staircase, so the reference copy's urbsar/blocks.py widens both end staircases to 56 mV.

| Corner | Run | Comparator estimate | SNDR | msb_settling | Trim range | Gain, pole |
|---|---|---|---|---|---|---|
| tt | reference | 159.2 uV | 58.36 dB | 0.038 LSB | -34.6 to 33.7 mV | 6.94, 136 MHz |
| tt | 3.0 um | 126.0 uV | 58.66 dB | 0.039 LSB | -22.2 to 21.5 mV | 8.00, 126 MHz |
| tt | 4.5 um | 102.7 uV | 58.90 dB | 0.053 LSB | -21.8 to 21.4 mV | 8.00, 74 MHz |
| ss_cold | reference | 140.2 uV | 58.38 dB | 0.070 LSB | -28.4 to 27.4 mV | 6.37, 107 MHz |
| ss_cold | 3.0 um | 107.6 uV | 58.64 dB | 0.076 LSB | -18.1 to 17.4 mV | 8.08, 92 MHz |
| ss_cold | 4.5 um | 86.2 uV | 58.88 dB | 0.119 LSB | -17.8 to 17.2 mV | 8.08, 53 MHz |
| ff_hot | reference | 179.0 uV | 58.09 dB | 0.041 LSB | -41.1 to 40.3 mV | 6.91, 174 MHz |
| ff_hot | 3.0 um | 142.8 uV | 58.42 dB | 0.041 LSB | -25.5 to 26.0 mV | 7.44, 172 MHz |
| ff_hot | 4.5 um | 119.5 uV | 58.66 dB | 0.052 LSB | -25.3 to 25.4 mV | 7.44, 103 MHz |

Neither setting reaches 59 dB at any corner. The bias and preamp draw 24.9 uA at tt and 33.4 uA
with twelve units, 10.3 uW more at 1.2 V (a 3 us transient with the comparator clocked at 24 MHz,
averaged over the last 1.5 us), which would take the README's 168.4 uW to about 178.7 uW against
the 180 uW line. The preamp's input rises by about 10 fF (61.4 to 70.9 fF at tt, AC at 1 MHz with
inn at 0.5 V). The model's decks keep a fixed 20 fF there, and scaling the attenuation for the
added load costs 0.01 to 0.03 dB. The drawn latch's trim range at ss_cold (19.4 mV) would fall to
about 15 mV with the gain of 8.1, against the 12 mV row. Both instants are one-pole estimates
and must be fitted again from the levels waveforms before a setting is kept.

Each figure comes from the model bench (200 draws), run in each copy at tt, ss_cold and ff_hot:

    signoff sim signoff/urbsar.toml model --corner CORNER --out build/work/NAME_CORNER
