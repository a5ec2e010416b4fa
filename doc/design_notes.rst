Design notes
============

Each entry records a design failure met while building the converter, its cause and the fix.
Figures come from the block testbenches named in each entry, run by hand at the corner given.

Budgets of the drawn array and comparator
-----------------------------------------

Once the array and the comparator are drawn, their extraction adds loads that the schematics only
estimate. Each drawn cell must stay within the budgets below, whose schematic figures come from
the model bench at each corner (``signoff sim signoff/urbsar.toml model`` on commit 22e0e3a,
2026-12-25, every block but the rdac from its netlist, the wires between the blocks estimated in
urbsar.spice) and from the CI run of commit 1b6c4ce.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Figure
     - Budget
     - Schematic
   * - Top-plate load: the array's own wiring, the comparator's input and the wire between them
     - at most 10 % of the 0.8 pF array, 80 fF
     - 73, 75 and 71 fF at tt, ss_cold and ff_hot (50 fF of estimated wire, about 21 fF of preamp
       input and the top switch), from the array's attenuation of 0.915, 0.920 and 0.909
   * - Each bit's share of the array, gain removed
     - within 0.05 LSB of binary
     - within 0.0003 LSB at every corner
   * - Capacitance to ground that the drawn array adds on the bottom plates, on vrefn in every
       MSB trial
     - at most 25 fF in all
     - none in the cap_cmim model; 12 fF of estimated bottom-plate wire on bp3 and bp4, and vrefn
       loaded with 582, 484 and 620 fF in all at tap 16
   * - msb_settling, the worst MSB trial at the decision instant
     - at most 0.25 LSB at every corner
     - 0.098, 0.200 and 0.045 LSB
   * - Trim range of the comparator
     - at least -12 to +12 mV at every corner
     - -18.3 to +17.9, -13.4 to +13.1 and -22.9 to +22.5 mV
   * - Trim step of the comparator
     - at most 0.6 mV at every corner
     - 0.27, 0.21 and 0.34 mV

Sampler and DAC
---------------

MSB trials settled to 2.7 to 2.9 LSB instead of 0.25 LSB
   The first rdac put 8 and 10 um tap switches with long NMOS channels on every middle tap. Their
   on-channel capacitance (7 fF/um at L = 0.5 um) and junctions made the rdac about 60 % of the
   load on a tap, and the 24 to 20 step left a tail of about 5 ns (dac_settle, all three corners).
   The switches are now sized from their tap voltage: NMOS alone below 0.55 V, a long NMOS with a
   short PMOS up to 0.6 V, PMOS alone above. Drains sit on the shared nodes and the vrefp side is
   half the width of the vrefn side. The worst error fell to 0.56 LSB at tt, 0.98 LSB at ss_cold and
   0.40 LSB at ff_hot. It still misses 0.25 LSB, because the array alone loads vrefn with about
   240 fF behind a tap source of about 5 kOhm at ss_cold, and the switches cannot be made both wide
   and light at 1.08 V.

The MSB trials still left 0.98 LSB at ss_cold
   The dac_settle bench read the top plate 16 ns after each select edge and found 0.98 LSB at
   ss_cold. The comparator decides later than that. A select reaches the rdac 0.26 ns after the
   rising edge, the strobe follows the falling edge by 0.11 to 0.25 ns, and the preamp lags the top
   plate by its time constant of 0.74 to 1.29 ns, so the decision falls 19.5 ns (ss_cold) to 19.9 ns
   (ff_hot) after the select edge. scripts/decision_timing.py reads these delays from the levels
   waveforms of each corner, and the bench now measures there, over trials 2 to 5 on both sides of
   mid-rail. At that instant the rdac of release 0.1 still left 0.47 LSB at tap 20 at ss_cold (with
   an early estimate of 18.7 ns for the instant). The levers were weighed at ss_cold with that
   instant (dac_settle, signoff sim, 2026-12-24, schematic):

   - PMOS tap switches in n-wells tied to their tap: 0.37 LSB (tap 20), tap 12 unchanged at 0.35;
   - the group switches' PMOS tied the same way as well: 0.35 LSB, now at tap 12;
   - a 16 kOhm string in place of 20 kOhm, alone: 0.26 LSB (tap 20);
   - both: 0.11 LSB.

   The PMOS body effect at mid-rail slowed the dead band around taps 18 to 22, and the string's
   tap resistance set every trial, with an exponential weight. Both changes were kept. The rppd
   unit went from 2.5 x 5.8 um to 2.8 x 5.2 um, which keeps 14.6 um2 of area and so its matching,
   and the string now draws about 12 uW more at tt. Every PMOS switch of the mux sits in an
   n-well of its own, tied to its far node, whose junction capacitance the extracted layout carries.
   Note that a group switch's well follows its group node, which floats while the group is off, so
   a vrefn step of more than a diode drop above that node briefly forward-biases the switch's
   drain junction and pulls the idle node up. The charge is that of the node's own capacitance,
   and the settling figures above include it.
   At the measured instants the worst error is 0.037 LSB at tt, 0.086 LSB at ss_cold (tap 12) and
   0.013 LSB at ff_hot (dac_settle, signoff sim, 2026-12-24, schematic). The unit capacitor and the
   sampler's bottom switches were left as they were, because the array reaches vrefn only in
   series with the top-plate parasitic, so a smaller unit changes the load little, and a narrower
   sampler would add to its signal-dependent delay.

   The first trial moves the bottom plates from the input to tap 16 and is printed apart
   (first_low_lsb, first_high_lsb, first_share). Its error at the decision instant is 2.4 LSB at
   ss_cold for a 0.5 V input distance, a share of 0.46 % of that distance, and it cannot flip a
   decision, because the plates approach tap 16 from the side of the input. It is not counted in
   msb_settling. Note that the controller on kit cells adds its clock-to-output delay to the
   select delay of the RTL model, and the ss_cold margin (0.086 against 0.25 LSB) covers about
   2 ns of it.

The first drawn rdac missed the MSB settling at ss_cold
   The first layout routed every net through Metal3 channels with one track per net, and its
   extraction put 14 to 49 fF of wiring on each tap node and up to 60 fF on the group nodes gn2 and
   gp2, against the 5 fF that the schematic had estimated for a group node. With it the worst trial
   error rose from 0.086 to 0.41 LSB at ss_cold (tap 20), 0.20 LSB at tt and 0.11 LSB at ff_hot
   (dac_settle, signoff sim, 2026-12-24, extracted). Removing the tap-node wiring from that
   netlist gave 0.22 LSB, removing the group-node wiring 0.27 LSB, and a 14 kOhm string 0.25 LSB
   (the same bench run by hand on edited copies of the extraction). The layout now places each
   tap switch under its own tap, puts the group switches where the buses run, and leaves an empty
   track beside the buses and group nodes. The tap nodes carry 8 to 18 fF, gn2 and gp2 45 and
   39 fF, and the worst error is 0.18 LSB at ss_cold, 0.085 LSB at tt and 0.040 LSB at ff_hot
   (dac_settle, signoff sim, 2026-12-24, extracted), so the string stays at 16 kOhm.

The first drawn array failed DRC on Metal1 area
   The first DRC run of the drawn array (signoff run of signoff/cdac.toml, 2026-12-25) found 114
   Metal1 pads under the 0.09 um2 minimum area (M1.d): the 0.29 um square via pads on the 0.3 um
   switch fingers. The pads are now 0.35 um tall. The latch's first drawing met the same rule
   with 0.29 um pads, which are now 0.31 um.

The drawn array loaded vrefn with 64 fF more than its schematic
   cdac_vrefn steps vrefn and vrefp together by 10 mV with every plate on vrefn, as in an MSB
   trial, and reads the charge that vrefn delivers on the extracted array and on
   circuits/cdac.spice. The first drawing added 64.1, 66.5 and 61.7 fF at tt, ss_cold and ff_hot
   (signoff run of signoff/cdac.toml, 2026-12-25) against a budget of 25 fF. At tt the array
   itself (plates, Metal4 lines and Metal3 buses) carries 15.5 fF, of which 13.0 fF to the
   substrate; Magic shields the plates' fringe, so a plate carries about 0.4 fF and not the
   0.8 fF of the estimate. The switch area's bottom-plate nets carry 17.4 fF to vss and 10.5 fF
   to the gate and logic nets, the vrefn strap 11.8 fF to the supplies and 7.5 fF to gate nets,
   and the top plate's path about 6.8 fF. The logic rows under the switches were 141 um wide and
   every source and drain finger had its own Metal2 stub to a channel track. A first reading of
   this bench held vrefp still and found 116 fF, because bp4 alone couples 17 fF to vrefp; both
   taps move in a trial, so the bench now steps both. Straps narrowed from 1.0 to 0.6 um gave
   64.1 fF. With that array the model's settling run gave msb_settling of 0.294 LSB at ss_cold
   against its 0.25 LSB row, and a DNL of 0.625 LSB against 0.6 (signoff sim of the model on a
   trial configuration with the cdac drawn, 2026-12-25). A 15 kOhm string in place of 16 kOhm
   (units of 2.9 x 5.04 um, the same 14.6 um2) brought msb_settling to 0.232 LSB and the DNL to
   0.5 LSB there, for about 4 uW more at tt, and signoff/rdac.toml still passes with it (signoff
   run on a copy of the tree, 2026-12-25). The string is now 15 kOhm.

The reworked switch block still loaded vrefn with 30 to 35 fF
   Each bit's four switches now form one group under that bit's exit from the array, PMOS row over
   NMOS row with the drains on one Metal2 bar each and the vrefn and vrefp straps on Metal3 between
   the rows, and the logic sits in three row pairs at most 60.7 um wide. That gave 44.5, 47.0
   and 42.1 fF at tt, ss_cold and ff_hot (commit f6796bf). vrefp on Metal1 under a 0.3 um vrefn
   strap gave 42.8, 45.3 and 40.4 fF (commit 88cfd1d), and the same drawing reads 30.3 to 35.2 fF
   once the extraction's fingers are merged (see the entry under Testbenches). At tt bp4 alone
   carries 12.4 fF to vss and bp3 8.0 fF, mostly in the Metal4 exits through the dummy ring and
   the drain bars, while the array's own plates, lines and buses carry 15.5 fF and its top plate
   7.2 fF. The 25 fF budget would leave under 2 fF for the switches' wiring, so the row stays
   open with these three layouts recorded, and the converter's msb_settling row, which the 15 kOhm
   string holds, judges what the excess costs. The cell is 69.2 x 96.7 um.

   Four slips of the reworked drawing were mended on the way: bp5's two one-finger devices of
   different widths left their drain bars apart, a PMOS gate's Metal2 pad was under the 0.144 um2
   minimum (M2.d), the PMOS and NMOS risers to one strap stood 0.1 um apart (V2.a, V2.b and M2.b),
   and a PMOS gate line landed on the NMOS gate stub below it, which shorted nen to nenb in LVS.

The tap-step rows could not see a coupling to vrefn
   bp5 moves only with vrefn, so a weight of bp5 measured by stepping vrefn took in any coupling of
   the top plate to vrefn and cancelled it in the tap steps. With the dummy ring tied to vrefn the
   tap 31 step read 0.004 LSB while bp5 read 0.18 LSB too heavy. cdacbench now takes bp5's weight
   from bp0's, scaled by the two units' extracted top-plate wiring, and the same fault reads 2.5 to
   3.1 LSB at the three corners.

The tap steps at ff_hot came from the array's leakage at tap 16
   tap0_step and tap31_step read -0.0657 and +0.0653 LSB at ff_hot and -0.0051 and +0.0049 LSB
   at tt (``signoff sim signoff/cdac.toml cdac_weights`` at both corners on commit 6865e13). The
   rows take the step of vrefn at the array's pin, so the 0.154 mV that vrefn sits above tap 0 at
   ff_hot is not in them. The error is in the attenuation, which the bench sums from the bit steps
   at tap 16. About 1.5 nA leaks there into the reference that each plate sits on, so vrefn falls
   by up to 2.2 uV while bp4 is on vrefp, and the bit steps, which leave that fall out, make the
   attenuation 1.4e-4 low at ff_hot and 9e-6 low at tt. A 0.5 V tap step turns that into
   0.066 LSB. The same deck with 1 Ohm reference sources reads +0.0047 and -0.0007 LSB at ff_hot
   and -0.0004 and +0.0004 LSB at tt, and bit_weight_error does not move (the bench's deck run
   with ngspice at the same commit, 2026-12-25).

   At tap 0 and ff_hot, 51.3 nA flows into vrefn and 30.8 nA out of vrefp (operating points of the
   extracted array with the bench's 3 kOhm sources, ngspice, 2026-12-25). The off NMOS switches to
   vrefp, with the gate at 0 V, 31 mV across and no body bias, pass 31.0 nA below threshold, half
   of it in bit 4's. The oxide of the on NMOS switches to vrefn, with the gate at vdd and the
   channel at 0 V, passes 19.9 nA, and the PMOS junctions to their wells 0.45 nA. At tt the same
   devices pass 0.39, 2.1 and under 0.01 nA. The current falls as the tap rises, to 1.5 nA at
   tap 16 and -0.3 nA at tap 31 at ff_hot.

   In the converter the leakage flows through the mux and the string, which present 0.65 kOhm at
   tap 0 and 4.0 to 4.3 kOhm at the middle taps, so the large current meets only the small
   resistance. With the extracted rdac and cdac in one operating point per tap and per code
   (ngspice, 2026-12-25), the levels move by +0.033 LSB at code 0, by +0.009 to +0.029 LSB over
   taps 1 to 4, by +0.007 LSB at tap 16 and by under 0.001 LSB above tap 26 at ff_hot, and by at
   most 0.003 LSB at tt. The largest change between neighbouring codes is +0.047 LSB at code 32,
   because vrefp's 31 nA pulls tap 1 down while tap 0 is selected. The result is a bow over the
   lower half of the range, with 0.044 LSB left after the best straight line, not an offset or a
   gain error. The levels row simulates it and sees about 1 % of its 3 LSB. The model reads its
   taps at tap 20, where the array adds under 3 uV, so its DNL and INL leave the bow out; it would
   add at most 0.047 and 0.053 LSB to them.

   The tap-step rows look for a coupling of the top plate to a net that follows the tap, so they
   keep judging the step against vrefn at the array's pin, with the leakage in it. What the
   leakage does in the converter depends on the string's resistance at each tap, which the
   bench's fixed 3 kOhm does not model, so it is given here and not in those rows.

Holding idle group nodes at a tap made settling worse
   Switches that tied an unselected group's node to its middle tap dumped up to 125 mV of charge
   into the string next to the selected tap when the group turned off, and the ss_cold error at tap
   24 rose from 1.5 to 2.3 LSB. The hold switches were removed.

Load on vrefn was twice the budget
   The plan counted only junctions on vrefn. An AC check at tt found 333 fF, 210 fF of it the gate
   channels of the on cdac switches. The cdac unit switches were shrunk to 0.4 um NMOS at
   L = 0.3 um and 0.5 um PMOS at L = 0.13 um.

The delay between top-plate and bottom-plate opening was 5.8 ns
   Four inverters at L = 2 um set the gap. Two inverters at L = 1 um give 0.9 to 1.2 ns over the
   corners, still above the 0.5 ns minimum.

The sampler's on-resistance varies by 450 Ohm at ss_cold
   At 1.08 V and -40 C neither device of a transmission gate conducts well near mid-rail, so the
   sampler's resistance over the input range moves from 32 to 480 Ohm (ron bench). With the 0.85 pF
   array that is about 390 ps of signal-dependent delay, against 150 ps in the plan. The tt and
   ff_hot variations (85 and 35 ps) are within budget. The PMOS switches' switched well (see the
   SNDR entries under Model) brings the largest resistance at ss_cold to 275 Ohm (ron bench,
   signoff sim on a copy of the tree, 2026-12-25); the bootstrapped switch of later work would
   remove the rest.

The DC on-resistance deck measured an unboosted switch
   A DC sweep, or a transient that starts tracking at t = 0, finds the bootstrap capacitor empty.
   The ron bench then read 234.9 kOhm at tt, the NMOS with its gate at vdd (``signoff sim
   signoff/urbsar.toml ron``, 2026-12-26). Every sampler measurement now follows a hold that
   charges the capacitor, with one input level in each track window of 83 ns. The largest
   on-resistance at ss_cold is 58.6 Ohm (ron) and 58.8 Ohm (sampler_ron, ``signoff run
   signoff/sampler.toml`` on commit de7d331), against 275 Ohm for the transmission gate.

The falling gate line pushed the floating plates 70 to 340 mV below vin
   After the top plate floats, the plates see only their small capacitance to ground, about
   160 fF, and the gate line's fall after cut-off couples about 35 fF x (vin + vth) onto them. The
   drop at conv read 80 + 220 x vin mV at tt, 78 to 242 mV at ss_cold and 70 to 340 mV at ff_hot
   (sampler_clocked, 2026-12-26). Dummy NMOS or PMOS devices of equal overlap, driven from the
   track signal, removed only 50 mV, because their edge came while the switches still conducted.
   Driven after cut-off, NMOS dummies took channel charge at low vin and gave -50 to +182 mV.

   The gate line now falls over about 1 ns, which sends most of its channel charge out through
   vin. A line that rises from 0 to vin as the switches open lifts the plates back through 38 fF
   of MIM, and floats once conv has closed the cdac's switches, so that it does not load vrefn in
   the MSB trials. A further 6 fF from a node that rises by vdd cancels the constant part. The
   drop is now 4.5 to 31.6 mV at tt, -48.5 to +13.9 mV at ss_cold and -3.3 to +44.0 mV at ff_hot
   (sampler_clocked, ``signoff run signoff/sampler.toml`` on commit de7d331). The model's settling
   run starts its first trial from that drop, 0.5 mV under tap 16, and msb_settling judges it.

The transmission gate already left the plates below vin at ss_cold
   The settling run's new first trial, 0.5 mV under tap 16, read 0.298 LSB on the
   transmission-gate sampler at ss_cold, over the 0.25 LSB row (``signoff sim signoff/urbsar.toml
   model --corner ss_cold`` on commit 34da716 with the new settling deck, 2026-12-25). Its
   waveform shows the top plate 107 mV low 2 ns after the sampling edge and vrefn pulled 23 mV
   under tap 16 when conv closed the switches, so the plates had left tracking well below vin and
   the trial came from below, as case 23 of the design review describes for the NMOS-only switch.
   The bootstrapped sampler with its compensation line reads 0.0009 LSB there (CI run of commit
   628c222).

The discharge path's protecting device saw vin + vth from drain to source
   While tracking, the node between xprotect and xdischarge sat at vdd - vth, so xprotect saw 1.56
   to 1.74 V at tt. A PMOS now holds that node on vdd while tracking, and xprotect is four times
   wider than xdischarge. Its largest voltage fell to 1.52 V at ss_cold. In the same first runs
   ctop was drained through xpass at turn-off, which took cbot below vss, and xkick saw 1.55 V at
   tt. xrelease and xkick are now driven from the earliest enable, ahead of the discharge. The
   largest voltage on any device is now 1.524, 1.523 and 1.602 V at tt, ss_cold and ff_hot, the
   last on xrelease, while cbot and x dip to about -0.25 V at the start of a track near vin = 0.

The delay chain's middle node left the rails
   sampleb's fast edge reaches d1 through the gate of the 1 um long xdelay1. At ff_hot it took d1
   to 1.634 V and -0.26 V, 1.634 V on xdelay2's gate, as it already did with the transmission-gate
   sampler. About 15 fF of gate on d1 brings that device to 1.54 V and widens the gap between top
   and bottom opening from 1.41 to 1.71 ns at ff_hot (sampler_clocked, ff_hot, 2026-12-26).

The model's codes read 46 LSB above the transistors' at ss_cold
   With the bootstrapped sampler the levels bench's model codes stood 45 to 46 LSB above the
   transistors' at ss_cold (``signoff sim signoff/urbsar.toml levels --corner ss_cold``,
   2026-12-26), while the transistors' codes were within 1 LSB of ideal. The model's array run
   tracked from t = 0 with an empty bootstrap capacitor, so the plates never reached vin and the
   top plate took their distance from vrefn as a top-plate injection of -44.2 mV, which the
   model's trimmed offset then carried. The run now holds cal high for 60 ns, as the calibration
   does, before it tracks, and the injection reads -1.80 mV (the array run alone on the same
   cells, 2026-12-26).

The compensation line had no operating point
   The compensation line floats once conv is high, with only off devices to it, and the model's
   reference run, which starts from an operating point with conv high, stopped on source
   stepping at ss_cold (``signoff sim signoff/urbsar.toml model --corner ss_cold``, 2026-12-26).
   That run now shunts every node with 1e12 Ohm (``.option rshunt``), which gives the line an
   operating point and draws at most 1 pA from a node at 1 V.

Bias
----

The drawn bias's first DRC run failed M2.c1 at its dummy resistors
   The first drawing of layout/bias.py kept a Via1 on the far head of each shorted dummy rppd
   unit, whose far head is tied to its near head in Metal1 and has no Metal2. KLayout's deck
   reported M2.c1 at (1.71, -31.29) and (8.71, -31.29) um (``signoff run signoff/bias.toml``,
   2026-12-25). The far head's Via1 is no longer drawn, and the next run had zero DRC errors with
   LVS still matching.

Four resistor units lower the drawn bias's current by about 1.5 %
   The core resistor (rppd, w = 0.5 um, l = 54 um) is drawn as one row of four 13.5 um units in
   series. LVS merges series resistors, so it matches the schematic's single device, but the
   extraction simulates four units, and the kit's rppd model adds a head resistance at each end
   of each unit. The drawn bias gives 2.244 uA into the preamp's mirror at tt against 2.279 uA on
   the schematic (``signoff sim signoff/urbsar.toml startup --corner tt``, with and without
   ``--schematic``, commit b605d29). The preamp's tail current falls by the same share: 9.86,
   17.19 and 26.21 uA at ss_cold, tt and ff_hot against 10.00, 17.45 and 26.63 uA
   (``signoff sim signoff/bias.toml bias_startup``). The start-up row reads 0 us at every corner
   either way.

A schematic fault no longer reached a drawn cell without a build
   Once the bias is simulated from its extraction, tests/faults/bias_startup.patch, which moves
   the kick device's drain from vp to vn in circuits/bias.spice, would change nothing that the
   converter simulates. The fault now rebuilds the bias's extraction (its ``build`` line in
   signoff/urbsar.toml). layout/bias.py takes every device's nets from the schematic, so the
   redrawn bias carries the slip and LVS still matches. The faulted converter's startup row then
   reads 119 us at ss_cold, where the bias never starts, and 0 us at tt and ff_hot, and the bias's
   own bench reads 119 us at ss_cold too (a patched copy of the tree, signoff sim, 2026-12-25).

Comparator
----------

The drawn preamp coupled its input to an output
   In the first drawing the pair's gate wires crossed the drains, which put 3.5 fF from inp to
   outn, about 25 fF at the input through the preamp's gain of 7. The gates now leave on the far
   side of the pair, and the extraction gives 4.8 fF of wiring on inp, 0.40 fF of it to outn.

The drawn latch loaded xa and xb unequally
   With the output inverters in the logic rows, xa and xb carried 16.5 and 13.6 fF of wiring. The
   inverters now sit at the ends of the core rows, and the two nodes carry 12.6 and 13.4 fF.

The drawn latch's trim reached only +-6.5 mV at ss_cold
   The first extraction of the latch put 29 fF of wiring on da and db, and the trim of code 0 did
   not reach -8 mV at ss_cold. Shorter verticals and two back-to-back varactor row pairs brought it
   to 17.4 and 18.0 fF, and the extracted comparator then reached -9.43 to +9.31 mV at tt, -6.52
   to +6.49 mV at ss_cold and -12.32 to +12.06 mV at ff_hot (signoff run of
   signoff/comparator.toml, 2026-12-25), against at least +-12 mV at every corner. About 9 fF of
   that wiring is the varactor fingers' own field poly and their shared gate bars, which no
   placement removes. On the schematic at ss_cold with capacitors standing in for the wiring
   (signoff sim on a scratch copy of the latch, 2026-12-25), 17 fF more on each node gave -8.87 to
   +8.67 mV and 30 fF more -7.22 to +7.02 mV. A varactor's on-state capacitance grows with its
   gate area while its overlap and fringe, which load da and db whatever the code, stay the same,
   so a longer channel buys reach per fF of fixed load:

   * 0.30 x 0.5 um units with 40 fF more: the run stopped on a too small time step at 2.81 us,
     and the half-step rerun of the trim run failed on a fault of its own, since mended;
   * 0.15 x 1.0 um with 40 fF more: -27.07 to +26.08 mV and a step of 0.377 mV at ss_cold, so the
     step would pass 0.6 mV at ff_hot;
   * 0.15 x 0.7 um with 39 fF more: stopped on a too small time step at 0.98 us;
   * 0.15 x 0.5 um with 38 fF more: -17.83 to +17.29 mV and 0.264 mV at ss_cold, -22.04 to
     +21.54 mV at tt and -26.09 to +25.96 mV at ff_hot.

   The units are now 0.15 x 0.5 um, with the same binary weights and drivers, and the trip still
   moves by 0.35 mV from code 63 to 64 at ss_cold, against a mean step of 0.26 mV. The extracted
   latch carries 24.2 and 24.5 fF on da and db and gives -23.07 to +22.78 mV (step 0.346 mV) at
   tt, -17.82 to +17.85 mV (0.266 mV) at ss_cold and -28.02 to +27.60 mV (0.422 mV) at ff_hot
   (signoff run of signoff/comparator.toml, 2026-12-25). The latch integrates for 0.79 to
   0.84 ns in place of 0.38 to 0.55 ns, and its noise estimate fell by 4 to 6 uV. The trim
   runs' staircases reach 40 mV now, because code 127 trips near 31 mV at ff_hot.

The drawn latch failed DRC and LVS on its first runs
   pSD.i, pSD.j and Cnt.f failed where the end ties of the back-to-back varactor rows sat under the
   shared gate bar, so the ties are now aligned with the rows. eval was shorted to vdd because the
   grid of vertical wires did not pass through the strobe axis at x = 0. It does now, and the
   script stops on any clash of two nets' wires.

A PMOS input pair had no headroom
   At ss_cold a PMOS pair at 0.5 V input needs 0.49 to 0.51 V of gate drive, which leaves the tail
   under 0.1 V. The preamp uses an NMOS pair in weak inversion, which leaves the tail about 0.16 V.

The tail mirror lost current at ss_cold
   The diode and the tail sat at different drain voltages at L = 1 um, so the 8:1 mirror gave 6.5:1.
   At L = 2 um with wider units it gives 7:1 at ss_cold and 8.3:1 at ff_hot.

The trim was not monotonic at its MSB
   Minimum-size drivers let the varactor control lines follow the integrating nodes, which shrank
   the large weights, so code 64 tripped several mV below code 63. Each driver is now sized with its
   bit's weight.

Hysteresis above 0.1 mV
   A NAND SR latch straight on the StrongARM outputs loaded the losing side according to its previous
   state. Two inverters now buffer the outputs into a NOR SR latch.

The trim range was 11 mV at ss_cold
   The varactor length went from 0.13 and 0.16 um to 0.19 um, giving 13.5 mV at ss_cold.

The default reltol gave 1 mV errors at the latch nodes
   Decisions on 0.1 mV were wrong with reltol = 1e-3. Every run uses reltol = 1e-4, checked against
   1e-5.

The comparator noise is about twice its budget
   The preamp's .noise estimate is 193 to 235 uV rms input-referred over the corners, and the latch
   adds an estimated 80 uV, against 120 uV in the plan's SNDR budget. This is an estimate from
   .noise, not a transient figure. It leaves the model's SNDR close to its 57 dB limit. The
   band-limited preamp (see the SNDR entries under Model) brings it to 152 to 198 uV.

Crossings of the ranges
-----------------------

Each block's shortest bench ran outside CI at four crossings of the specification's ranges, with
``make crossings`` (``signoff sim signoff/crossings/urbsar.toml dac_settle ron startup
comparator_char`` at the four corners below), on a clean clone of commit f3638dd on 2026-12-25
(schematic of every block, the string at 16 kOhm, the mended sampler and the band-limited
preamp). The corners are slow MOS at 1.08 V and 85 C with slow passives (ss_hot), fast MOS at
1.08 V and 85 C with fast passives (ff_hot_low), slow MOS with fast passives at 1.08 V and -40 C
(ss_cold_fast_passives), and fast MOS with slow passives at 1.32 V and -40 C
(ff_cold_slow_passives).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_hot_low
     - ss_cold_fast_passives
     - ff_cold_slow_passives
   * - startup settle_us (at most 2)
     - 0
     - 0
     - 0
     - 0
   * - ron sampler_max_ohm
     - 189
     - 96
     - 275
     - 62
   * - ron mux_max_ohm
     - 4826
     - 3103
     - 5089
     - 1939
   * - dac_settle settle_max_lsb (at most 0.25)
     - 0.078
     - 0.014
     - 0.023
     - 0.019
   * - dac_settle first_share
     - 0.33 %
     - 0.07 %
     - 0.20 %
     - 0.10 %
   * - comparator_char offset, trim step, trim range
     - 0.12 mV, 0.22 mV, -14.5 to 14.5 mV
     - 0.14 mV, 0.28 mV, -17.5 to 17.5 mV
     - 0.10 mV, 0.20 mV, -14.0 to 13.5 mV
     - 0.16 mV, 0.32 mV, -20.5 to 20.0 mV

The start-up, the switches, the DAC settling and the comparator hold at every crossing. The
first run of these benches, on 2026-12-24 before the sampler and the preamp were mended, had the
same start-up and mux figures, a sampler of 261, 118, 480 and 75 Ohm, and dac_settle errors of
0.125, 0.022, 0.036 and 0.035 LSB with the decision instants of the old lag reader; its
comparator characterisation stopped with 'Timestep too small' at three of the four crossings (at
1.35 us, 0.19 us and 63 ns, with ngspice naming node vdd), the numerical failure of the offset
runs below. On the mended circuits all four finished. The failure depends on the step sizes that
a circuit happens to lead to, so a later change can bring it back; comparator_char has no rerun
of its own.

Controller
----------

One wide output vector lost bits in d_cosim
   The Icarus bridge of ngspice carries at most 32 bits a port, so with a single 59-bit output vector
   cal_done never reached the circuit and gave no error. The wrapper splits the outputs into the
   32-bit select and a 27-bit status vector.

d_cosim added 1 ns to every output
   Its own output delay defaults to 1 ns. The model card sets delay = 100p.

The select bank on kit cells missed hold
   The power bench now starts the controller's kit cells from the state that the RTL holds two
   clocks before its window, and compares every output with the RTL once a clock. The first such
   run found the select dropping to zero in the sixth clock of both conversions, and a code of 5
   where the RTL gave 581 (signoff sim of power at tt, 2026-12-24). One sg13g2_lgcp_1 drove all 64
   clock pins of the select bank through no buffer, so the gated clock crossed mid-supply 0.66 ns
   after clk with a 1.5 ns edge, while data launched from the ungated clock moved after 0.25 ns.
   The earlier power figure of 145.4 uW came from this faulty run. The bank now has eight clock
   gates of eight flip-flops each, inside the Liberty fanout limit of 8, and the RTL and gate-level
   testbenches still pass.

The planted controller fault was no catch
   The controller testbench's runner exits 1 when a check fails, which make test needs, but
   signoff took that exit as a bench that gave no value, so the planted swapped tap step was not
   counted as caught (CI run of commit 525037a). The rtl bench now runs the runner with
   "report", which exits 0 once the testbench has printed its summary and leaves the failures to
   the rtl_bench row; the patched copy prints failures = 1852 (signoff sim, 2026-12-24).

The routed controller missed its budgets to the DAC and the latch
   In the first runs of the stock OpenROAD flow (flow/run.sh, 2026-12-24) trim[2] missed the DAC's
   output budget by 0.15 ns, and after clock-tree synthesis decision-to-sel paths missed by 0.04 to
   0.11 ns. The trim and cmp_en outputs drive only the latch's own input inverters, not the DAC,
   so the SDC gives them their own budget: at the port 3.0 ns before the falling edge (1 ns for
   the inverters and the same 2 ns margin). The tree builder had padded the ungated registers
   with delay buffers to match the gated select bank, about 0.88 ns of latency; with
   -no_insertion_delay it is 0.50 ns, and hold repair pads the paths into the gated banks
   instead. A setup margin of 0.2 ns in the repair leaves room for the routed wires, which alone
   left 0.007 ns. The routed controller then has 0.22 ns of setup slack (slow corner) and
   0.089 ns of hold slack (fast corner), with no route violation (flow bench, signoff sim,
   2026-12-24).

Icarus reported false unknowns
   Icarus 13's $isunknown treats any concatenation wider than 32 bits as unknown. The testbench uses
   a reduction XOR compared with 1'bx.

Model
-----

The array's operating point failed at ss_cold
   The model's array run first read each bit's weight from an .ac analysis. At ss_cold its
   operating point failed (gmin and source stepping), because each cdac bit's break-before-make
   NOR pair holds two stable states. The run now starts from rest and reads the top plate's step
   as each bit moves from vrefn to vrefp, 0.25 V apart, in a 750 ns transient (17 s of CPU); its
   shares are 1/32 to within 1e-5 at ss_cold.

The model's codes were 3 to 5 LSB below the transistors'
   The first levels runs with the model's codes (signoff sim at tt, ss_cold and ff_hot,
   2026-12-24) gave an agreement of 4, 3 and 5 LSB. The model set the offset from the trim code
   that the calibration found and the comparator's trip points alone, but the calibration trims
   the comparator together with the charge that the opening top-plate switch leaves on the top
   plate (-1.9 to -4.3 mV over the corners), so the model counted that trim as an offset of its
   own. The model's array run now reads that charge, the model subtracts it, and the same records
   give 0, 1 and 1 LSB.

The reference run found no operating point for the floating top plate
   The model's first reference deck returned NaN after 3.75 CPU-minutes, because the top plate
   had no DC path. A noiseless 1 GOhm bleed to vcm, whose admittance at 1 MHz is 1e-4 of the
   array's, gives it one.

The model's SNDR misses its row at ss_cold
   The model bench gives a median SNDR of 57.56 dB at tt, 57.23 dB at ff_hot and 56.09 dB at
   ss_cold over 200 draws (signoff sim, 2026-12-24), against 57 dB and the 1 dB margin that the
   design aims at. Run on the nominal converter with one term removed at a time, the ss_cold
   figure rises to 57.07 dB without the sampler's slope-borne error, to 57.99 dB without its
   signal-dependent delay, to 58.84 dB without both and to 60.92 dB without noise as well. The
   sampler's blocks run at ss_cold measures a tracking delay of 3.34 to 3.78 ns over the input
   range (a 441 ps span, from the bottom switches near mid-rail) and an error of 0.48 mV at
   2.5 V/us that keeps its sign with the slope, because the 3.5 kOhm top-plate switch conducts
   unequally in its two directions; the comparator's noise estimate is 201 uV at the input there,
   with 113 uV from the reference node. At tt and ff_hot the noise alone (221 and 251 uV from the
   comparator) holds the figure near 57 dB. Three sampler sizings, each run through the model
   bench at ss_cold (signoff sim on a copy of the tree, 2026-12-24):

   * bottom NMOS at L = 0.2 um in place of 0.5 um, and the top NMOS twice as wide: 53.67 dB. The
     kit's short NMOS has the higher threshold (0.50 V at 0.13 um against 0.20 V at 10 um in the
     SG13G2 Process Specification, section 2.1), so the mid-rail resistance rose to 888 Ohm and the
     delay span to 849 ps.
   * bottom NMOS at L = 1 um and twice as wide, the top NMOS three times as wide: 56.74 dB, but the
     wider junctions on the bottom plates raise the MSB-trial error to 0.276 LSB, over its 0.25 LSB
     row.
   * the top NMOS three times as wide alone: 56.34 dB, with three times the injected charge for the
     trim to cancel.

   None is kept. One trial of the preamp followed (model bench at tt and ss_cold on a copy of the
   tree, 2026-12-25): twice the tail current (36 uA) through an input pair twice as wide into
   loads of half the resistance, so that the gain stays near 6.9. The comparator's noise estimate
   fell from 221 to 183 uV at tt and from 201 to 166 uV at ss_cold, and the SNDR rose to 57.92 dB
   at tt and 56.27 dB at ss_cold, for about 22 uW more. It is not kept either: alone it leaves
   ss_cold below 57 dB for its cost in power and input capacitance.

The sampler's PMOS switches were held off near mid-rail by their body
   A DC sweep of one bottom segment unit (NMOS 1.5/0.5 um and PMOS 1.5/0.2 um, two fingers each)
   at ss_cold showed why the span above is so wide: with its n-well on vdd the PMOS hardly conducts
   below 0.65 V, and the gate's worst resistance is 16.1 kOhm at 0.59 V. With the well on the
   PMOS's own source it is 8.4 kOhm at 0.60 V. The bottom PMOS switches now sit in one n-well that
   a PMOS inside it ties to vin while the sampler tracks, and a PMOS in a vdd well pulls to vdd
   while it holds, so that no bottom plate, which swings over the whole reference range during the
   conversion, forward-biases the well's junctions. The well's own junction to the substrate is an
   estimated 50 fF on vin. The switches and the array are unchanged, so the junction load on the
   bottom plates in the MSB trials is too. In the model bench at ss_cold (signoff sim on a copy of
   the tree, 2026-12-25) the delay span fell from 441 to 253 ps and the SNDR rose from 56.09 to
   56.89 dB, with msb_settling unchanged at 0.175 LSB.

   The top-plate switch's slope-borne error (0.48 mV at 2.5 V/us) came from its NMOS at 0.2 um,
   whose resistance at the 0.5 V common mode moves from 3.15 to 3.73 kOhm between -10 and +10 mV
   of tracking current drop at ss_cold. The kit's longer channels have the lower threshold, so a
   3/0.4 um NMOS gives 2.77 and 3.07 kOhm there, for 1.0 nA of leakage at ff_hot with the top
   plate at 0 V against 0.68 nA (DC sweeps, 2026-12-25). With it the error fell to 0.20 mV and
   the SNDR at ss_cold rose to 57.19 dB, and the charge that the switch leaves on the top plate
   went from -1.91 to -1.78 mV there. A 4/0.5 um NMOS gave 0.10 mV and 57.23 dB, but 1.5 nA of
   leakage and -2.95 mV of charge for the trim to cancel, and is not kept.

The SNDR stretch missed 59 dB by 0.4 to 0.6 dB with the bootstrapped sampler
   With the bootstrapped sampler the model gave 58.60, 58.56 and 58.37 dB at tt, ss_cold and
   ff_hot (``signoff sim signoff/urbsar.toml model`` at each corner, 2026-12-26), against the
   stretch row's 59 dB. Three levers were tried on copies of the tree, each recorded in
   signoff/records/sndr_59_1.md to _3.md. Twice the rppd area a string unit (4.1 x 7.23 um in
   place of 2.9 x 5.04 um, R_total kept at 15.17 kOhm) gains 0.46 to 0.48 dB at every corner for
   no power. The preamp's tail current raised by half, with a larger band-limit capacitor, lowers
   the comparator's estimate by a fifth to a quarter and gains 0.3 to 0.5 dB, for 10.3 uW more at
   tt, a trim range of about 15 mV at ss_cold and earlier decision instants. Only both together,
   with the larger capacitor, reach 59 dB at every corner on the schematics.

   The string's larger units are kept: layout/rdac.py draws them from the netlist, and
   signoff/rdac.toml passes on the redrawn string (14,368 um2), whose extraction gives 59.03 dB at
   ss_cold and 58.86 dB at ff_hot, msb_settling 0.086 LSB at ss_cold in place of 0.070, and an
   INL of 0.73 LSB in place of 1.04 (``signoff run signoff/rdac.toml`` and ``signoff sim
   signoff/urbsar.toml model`` on a copy of the tree at commit 1cbd604 with the new units,
   2026-12-26). The preamp lever is not kept: it needs the preamp drawn again, its decision
   instants fitted again from the levels waveforms, and 10 uW of the 13 uW left under the
   project's 180 uW line. The stretch row stays missed at ff_hot by about 0.14 dB.

The comparator noise held the SNDR under the 1 dB margin
   With the sampler mended the model gave 57.19, 57.60 and 57.28 dB at ss_cold, tt and ff_hot,
   noise now the largest term (200, 221 and 251 uV at the input). The preamp's pole (about
   200 MHz at ss_cold, 300 MHz at ff_hot) lets the latch sample its noise over a band several
   times wider than the signal at the strobe needs. A cap_cmim across the preamp's outputs lowers
   that pole; each size ran through the model bench at ss_cold and ff_hot (signoff sim on a copy
   of the tree, 2026-12-25, with the decision instant of the unmended preamp):

   .. list-table::
      :header-rows: 1

      * - Capacitor
        - Pole at ss_cold
        - Noise at ss_cold / ff_hot
        - SNDR at ss_cold / ff_hot
      * - none
        - 203 MHz
        - 200 / 251 uV
        - 57.19 / 57.28 dB
      * - 2 x 2 um
        - 123 MHz
        - 162 / 210 uV
        - 57.58 / 57.74 dB
      * - 2.4 x 2.4 um
        - 105 MHz
        - 152 / 198 uV
        - 57.70 / 57.86 dB
      * - 2.8 x 2.8 um
        - 90 MHz
        - 142 / 186 uV
        - 57.81 / 57.99 dB

   The price is time: the comparator decides on the top plate as it was one preamp time constant
   before the strobe, so a slower preamp leaves the MSB trials less time to settle. With the
   2.8 um capacitor the levels waveforms gave a lag of 2.06 ns at ss_cold, the decision instant
   moved from 19.49 to 18.71 ns after the select edge, and msb_settling rose to 0.218 LSB against
   its 0.25 LSB row; a levels run at ff_hot stopped on a too small time step in the latch and
   was rerun. The 2.4 um capacitor is kept: it gives most of the gain and leaves more of the
   settling row's margin. Its lag, fitted on the levels waveforms (signoff sim on a copy of the
   tree, 2026-12-25), is 1.78, 1.37 and 1.16 ns at ss_cold, tt and ff_hot, which puts the
   decision 19.00, 19.31 and 19.47 ns after the select edge; with those instants the model bench
   gave 57.70, 58.20 and 57.87 dB and msb_settling 0.200, 0.098 and 0.045 LSB at ss_cold, tt and
   ff_hot (same date), which meets the SNDR row at every corner, 0.3 dB short of the 1 dB margin
   at ss_cold. The figures of the CI run are in the README.

Testbenches
-----------

The bridges tightened the time step of the whole converter
   With any XSPICE device in a circuit ngspice lowers trtol from 7 to 1, which doubled the run time
   of the whole-converter benches, and the first convert run timed out after 30 minutes. The benches
   set xtrtol to 7 and a 1 ns time step, which ran 1.8 times faster and moved the top plate by under
   25 uV over two conversions.

The planted start-up fault was no catch
   With the start-up kick moved to the wrong gate line, the core stays off at ss_cold, and the
   start-up bench printed an error and no figure. A run with no figure is a crash, not a failed
   row, so sign-off did not count the fault as caught. A bias that never starts has not settled
   within the record, so the bench now prints the whole record after the ramp as its settling
   time (119 us for the 1 us ramp), a lower bound that fails the row; the clean circuit still
   prints 0 us at ss_cold.

Some offset runs stopped with 'Timestep too small'
   The offset bench at ss_cold (40 samples at -40 C and 40 at 85 C) lost runs: 7 of 80 in a
   signoff sim run on 2026-12-24 and 7 and 9 of 80 in the CI runs of commits c94d5ac and 6c6f3ab.
   A StrongARM that regenerates slowly from a near-balanced input holds little charge on each
   device, so the truncation-error control lets the step grow to about 1.5 regeneration time
   constants (about 150 ps at ss, -40 C). At that step the gear-2 matrix of the regenerating pair
   is singular, one Newton update throws nodes to kilovolts and the PSP model returns NaN.
   ngspice retries every shorter step from that NaN iterate, so the step shrinks to its minimum.
   A copy of the kit's PSP compiled with OpenVAF and instrumented showed 4 to 47 kV at the failing
   step of samples 10 and 16 at -40 C, each 1.3 ns after a strobe; with ngspice's debug output a
   failing run printed NaN at node vdd just before it stopped, and with itl4 = 100 sample 1 at
   -40 C stopped at the same instant (5.10544 us). This explains why almost any change passes a
   single failed sample (it moves the step sizes) and why -40 C dominates.

   Attempts that did not remove it: a 0.5 ns largest step, trtol = 1, KLU, trapezoidal
   integration, gmin = 1e-10 and 1 TOhm shunts each still lost runs. reltol = 1e-3 stopped
   sample 1 at -40 C too, which had finished before, and a 5 ns largest step stopped it as well
   (runs by hand on the CI run's decks, 2026-12-24). Step guards, sensing sources on capacitors
   of their own that follow the latch's differential voltage, cost too much: a tanh guard on
   1 uF ran over five times longer than the bench, and a guard that follows the fourth root of
   the difference (so that its truncation error holds the step under about 0.6 regeneration time
   constants) stopped at 0.2 ns on its own branch with 1 uF and still ran over four times longer
   with 1 nF. chgtol = 1e-16 finishes the failing runs, at about 1.6 to 2.7 times the CPU time.

   The bench therefore runs as a command (urbsar/offsetbench.py) that reruns a record which stops
   on a too small time step once with chgtol = 1e-16, and says so in its output. The rerun is the
   more accurate simulation of the same deck. signoff voids a run whose output repeats ngspice's
   message, as the CI run of commit 525037a showed (three runs void), so the bench's note says in
   its own words where the first record stopped and names its log. In the CI run of commit
   8695e0e three runs at -40 C were rerun (samples 11, 12 and 30), all 80 gave their figures,
   and every sample was within 0.31 mV after the trim at both temperatures (untrimmed sigma
   2.38 mV at -40 C and 2.43 mV at 85 C). A rerun that stops again fails the bench.

   Two faults of the bench itself were mended on the way. The harness let the top plate float
   from the supply ramp until the clock before the untrimmed search, and one hold clock did not
   settle it, which left about 1 mV of error in untrimmed_mv (sample 2 at -40 C moved from 0.112
   to -1.072 mV when the top plate was held on vcm, while trimmed_mv stayed at -0.176 mV). It is
   now held on vcm from the ramp on, as the controller holds it in reset. The record also ends one
   clock after the trimmed search, and reset is released 1.0 us after the ramp in place of 2.2 us,
   because the bias current is within 0.003 % of its final value 0.1 us after the ramp at ss,
   -40 C (12 or 40 settling clocks gave identical codes in sample 2 at -40 C).

make check missed its CPU budget
   The CI run of commit 6c6f3ab took 192 CPU-minutes of simulation against 180: the offset
   bench's 80 runs 96 minutes, levels 36, power 28, convert 21 and dac_settle 11. Three changes
   followed.

   * In the offset bench, cal stays high and b at 0, so the cdac's switches hold every bottom
     plate on vrefn for the whole record. The deck now holds the array's 32 units with their
     bottom plates on vrefn and the cdac's 50 fF top-plate wiring, and leaves out the cdac's
     146 switch and driver devices, which were static. A run at ss_cold, -40 C, took 53 s in
     place of 107 s. On nominal devices the untrimmed offset moved by 0.10 mV at tt and 0 at
     ff_hot, and the trimmed offset by one trim step at tt (-0.048 to -0.304 mV) and 0.03 mV at
     ff_hot (signoff sim, 2026-12-24, both decks); the bottom plates' source resistance (the
     bench's 4 kOhm, with or without the cdac's switches) sets how far the search steps settle,
     which is where the two decks differ. The 80 runs took 65 CPU-minutes with three reruns.
   * dac_settle's 14 clocks at a 20 ps largest step cost 4 CPU-minutes a corner. The model's
     settling run keeps the binding trials (the 0.25 V and 0.125 V steps into taps 8, 12, 20 and
     24, and the first LSB trial) in 11 clocks at 250 ps, in 28 to 38 s, and gives 0.0836 LSB at
     tt against 0.0846 LSB from dac_settle. The msb_settling row now reads that figure, and
     dac_settle runs only with the crossings.
   * The power bench's kit-cell controller (25,116 equations) stopped with 'Timestep too small'
     at 0.74 us with reltol = 1e-3 (run by hand on the CI run's deck), so it keeps 1e-4.
   * The levels, convert and power benches released reset 2 us after a 1 us ramp, the reset
     rule's wait, which left 72 of the levels record's 233 clocks before calibration. They now
     release it 1 us after a 0.5 us ramp, a harder case than the rule, since the bias current is
     within 0.003 % of its final value 0.1 us after the ramp at ss, -40 C and the startup bench
     checks the rule itself. The offset harness starts its untrimmed search 4 clocks after the
     ramp in place of 13. A levels run at tt took 10.5 CPU-minutes in place of 11.6 beside the
     same circuit with the old timing, and gave the same codes and trim code (signoff sim on
     copies of the tree, 2026-12-25); the offset bench's first four samples at each temperature,
     on the mended sampler, gave untrimmed offsets of 0.78 to 5.0 mV and trimmed ones within
     0.21 mV. A kit-cell
     controller run with a 2 ns largest step took 20 CPU-minutes against about 23, and with
     5 ns or 10 ns it stopped on a too small time step, so it keeps the 1 ns step.

   In the CI run of commit f3638dd make check took 2199 s and its simulations 167 CPU-minutes,
   within the 180 CPU-minute budget: offset 55 (four records rerun), levels 48, power 31,
   convert 21, the model and its planted fault 8, rdac_ron 3. The CI run of commit 8166fea, with
   the same circuits and benches, took 2252 s and 181 CPU-minutes (offset 60, levels 53, power 32,
   convert 24): every bench ran about 9 % slower on the machine. The power bench's window is
   therefore one conversion (sampling and ten trials, one period at 2 MS/s) in place of two,
   which shortens the kit-cell controller run from 27 to 15 clocks. In the CI run of commit
   1b6c4ce make check took 1740 s and its simulations 157 CPU-minutes (power 20 in place of 31),
   and the total power read 158.1 uW against 157.6 uW over two conversions.

The extracted cells' fingers more than doubled the converter's run time
   Magic gives each finger of a transistor as a device of its own, so the extracted latch held 330
   transistors in place of the schematic's 79 (the trim varactors alone 254), the array 250 in
   place of 146 and the preamp 19 in place of 5. A levels run at tt with the drawn array, preamp
   and latch had not finished after 24 minutes, against 11.7 minutes on the schematic (signoff sim
   on a trial configuration, 2026-12-25, with about five other simulations on the machine).
   scripts/merge_fingers.py now merges the fingers that share gate, bulk, length and both
   diffusion nets into one device with the summed width, junction areas and perimeters and ng for
   the number of fingers, which is how the schematics and the kit's MOS wrapper describe a
   multi-finger transistor (the wrapper takes given areas as the device's totals). Every
   configuration simulates the merged netlists, and the same levels run took 13.0 minutes at tt
   and 17.2 at ff_hot (signoff sim of levels, 2026-12-25).

   The two forms do not simulate alike. For a 16-finger 0.4/0.3 um NMOS, off with drain and
   source at 0.5 V, the kit's model gives 4.26 fF at the drain for sixteen single-finger devices
   and 3.09 fF for the merged one, with the same total areas and perimeters (an AC run by hand at
   tt, 2026-12-25), and the array's added load on vrefn reads 42.8 fF at tt per finger and
   32.7 fF merged (cdac_vrefn, signoff sim, 2026-12-25). The merged form is the one the
   schematics use, so the extracted and schematic figures compare like with like.

The levels record on the drawn core stopped at ss_cold
   With the drawn array, preamp and latch, the levels record at ss_cold stopped on a too small time
   step at 5.02 us, 15 minutes in, and its rerun with chgtol = 1e-16 had not finished when the
   bench's 40 minutes ran out (signoff sim of levels, 2026-12-25, about five simulations on the
   machine). This is the failure of the offset runs (see above): the drawn latch, with its 0.5 um
   varactors, integrates for about 0.84 ns at ss_cold and regenerates more slowly. The same deck
   with a 0.9 ns largest step in place of 1 ns finished the whole record in 26.6 minutes, and
   with chgtol = 1e-15 it ran over 35 minutes before it was stopped (ngspice by hand on the
   bench's deck, 2026-12-25). The levels bench now takes 0.9 ns steps at every corner, and keeps
   its rerun, with a time-out of 80 minutes so that a rerun can finish. The step sizes that a
   circuit leads to decide where this failure falls, so a later change can bring it back.

The preamp's lag read from single steps scattered over nanoseconds
   scripts/decision_timing.py read the preamp's time constant as the half-way delay of each
   small top-plate step, over ln 2. In the levels waveforms of the CI run of commit f95f129 those
   delays ran from 0.2 to 4.5 ns at ss_cold, because the top plate settles along its own time
   constant and the latch's kickback moves the preamp's output at every strobe; their median gave
   1.89 ns there, against 0.79 ns from the preamp's .noise pole. The reader now fits one pole from
   the top plate to the preamp's output over every small step after calibration: 0.96, 0.82 and
   0.71 ns at ss_cold, tt and ff_hot on the same waveforms. The decision instants that the
   model's settling run used (19.49, 19.83 and 19.90 ns) had come from the old reader and were
   early by up to 0.33 ns, so its msb_settling figures erred on the safe side.

A note of ngspice landed inside a printed value
   The model's reference run printed its tap voltages on stdout while ngspice wrote a
   gmin-stepping note on stderr into the same log, and at ff_hot the note split the line of tap
   28, so the model bench stopped with no value (signoff sim on a copy of the tree,
   2026-12-25). Each block run now writes stderr to a file of its own, and both are checked.

A levels run at ff_hot stopped in the latch
   With the 2.8 um band-limit capacitor, the levels record at ff_hot stopped on a too small time
   step 5.48 us in, 0.5 ns after a strobe with 19 mV across the preamp's outputs, after the step
   had grown to 61 ps (signoff sim on a copy of the tree, 2026-12-25): the failure that the
   offset runs meet. The rerun with chgtol = 1e-16 that the offset bench makes now lives beside
   simulate() in urbsar/powerbench.py, and the levels bench and the power bench's converter run
   use it too.

make check took 240 CPU-minutes on the drawn core
   In the CI run of commit 26a2dbf make check took 2278 s and 240 CPU-minutes, against the budget
   of 180: the extracted array, preamp and latch made each converter bench slower (levels at tt
   11.7 to 15.9 minutes, convert 19.8 to 24.9, power 18.8 to 23.0, single runs on an idle
   machine), the three drawn cells' configurations added about 24 minutes of runs, and a full
   machine costs CPU time of its own: one offset record took 55.5 s of CPU with two other
   simulations beside it and 72 to 74 s with five to ten (ngspice by hand, 2026-12-25).
   ngspice's own counts show where the time goes: nearly all of it is the devices' evaluation,
   so the number of iterations decides it. Three changes, each checked against the run before it
   (ngspice and signoff sim by hand on this tree, 2026-12-25):

   * Trapezoidal integration with a 2 ns largest step, in place of gear with 1 ns (0.9 ns in
     levels), in the offset, levels and convert records and the power bench's converter record.
     An offset record at -40 C took 37,446 iterations in place of 51,935, and at 85 C 34,058 in
     place of 49,473, with the same trimmed offsets and an untrimmed one that moved by one 32 uV
     search step; all 80 mismatch samples at ss_cold ended within 0.40 mV after the trim, as in
     the CI run, with two records rerun in place of three. The levels record at tt kept 17,065
     time points in place of 25,770, and gave the same codes and trim code (48); at ss_cold and
     ff_hot it finished with worst errors of 1 and 2 LSB and 62 calibration clocks, as in the CI
     run, and the decision instants that scripts/decision_timing.py reads from it lie within
     0.05 ns of benches/decision.inc. convert at tt gave 1 LSB, and power 168.8 uW against 170.1
     (the controller's part, 59.5 against 60.8 uW, follows the codes in the window). Gear with a
     2 ns step alone took 47,554 iterations, and trap with 3 or 4 ns 36,493 and 35,824, so 2 ns
     with trap keeps most of the gain.
   * The array's settled weights read with a 1 ns largest step in place of 0.1 ns: cdac_weights
     took 18 s in place of 47 s at tt with the same bit weights and tap steps within 0.0004 LSB,
     and the model's array run 14 s in place of 37 s with the same weights to six digits.
   * The power bench's kit-cell controller held its 536 storage nodes with .ic lines, and
     ngspice's operating point under them took 475 to 536 s of the run's 1,200 (about 0.8 s an
     iteration, against 0.05 s for the same circuit without them). Each node is now tied to its
     level through a switch of 1 Ohm that opens 20 to 40 ps into the run: the operating point took
     30 s, every storage node held, the outputs matched the RTL at all 14 clocks, and the
     controller's power over the window was the same to six digits (59.672 uW with gear); the
     power bench as a whole gave the same figures in 1,064 s of CPU in place of 1,721 s. Trapezoidal
     integration would save about 180 s more there, but moved that figure by 1.1 %, so the
     controller's run keeps gear.

   Tried and not kept: trapezoidal integration of the comparator's trim staircase (19 % faster,
   but the latch's integration time, which windows its noise, moved from 764 to 804 ps), a 0.1
   or 0.5 ns step in cdac_vrefn (its charge integral fell by 1 and 9 %), starting the controller
   with uic (78 to 157 storage nodes lost their state), .nodeset in place of .ic (100 of 536
   nodes flipped), source stepping for that operating point (not finished after as long as gmin
   stepping took, when it was stopped), 1 TOhm shunts (ngspice still fell back to gmin stepping),
   and trtol = 14 (the same iteration count: the deck's xtrtol = 7 sets it back to 7, as
   ngspice's log says).

   The drawn cells' configurations, which ran beside the converter's with every core each, now
   take two cores each. In the CI run of commit 683dfc6, with all of these, make check took
   2155 s and 217 CPU-minutes, with every row as before (levels 1, 1 and 2 LSB, power 168.8 uW,
   every offset sample within 0.40 mV after the trim, two of them rerun). That run's machine was
   slower than the one of the 26a2dbf run (an offset record at gear and 1 ns took 71 s of CPU on
   an idle machine against about 60 s), so the two totals do not compare directly. The budget of
   180 CPU-minutes was still missed: the 80 offset runs and the three levels runs were most of
   it, and their number is the specification's.

   Most of the rest was the load itself. The same offset record (ss_cold, 85 C, on this machine,
   ngspice by hand, 2026-12-25) took 35.1 s of CPU alone, 34.4 to 35.7 s with one or two copies
   beside it, 37.1 to 48.7 s (42.2 on average) with six at once, and 42.4 to 57.8 s (50.9 on
   average) with eight: about 20 % more at six busy cores of eight and 45 % more at eight. In the
   683dfc6 run the converter's configuration kept all eight cores busy and the three drawn cells'
   added six more processes, and the offset runs took 64.5 s of wall time each on average. Four
   changes followed, checked with signoff sim by hand on this tree (levels and model at every
   corner, convert and power at tt, 2026-12-25):

   * make signoff runs the converter's configuration on three quarters of the cores of a
     machine of eight or more (six here), and the drawn cells' configurations one after another
     on one core beside it.
   * The converter records factor their matrix with KLU (benches/converter.inc). ngspice's default
     solver spent a fifth of the levels record in factoring: the first 3 us of the levels record at
     tt ran 101 s in place of 129 s, side by side on an idle machine (factoring 7.4 s in place of
     30.2 s, from ngspice's own counts), with the same iteration count within 1 % and the top
     plate within 16 uV of the other solver's. The offset
     record, a far smaller matrix, gained nothing (34.4 s against 34.2 s), so it keeps the
     default.
   * The converter records release reset 0.2 us after the ramp in place of 1 us: the startup
     bench finds the bias current within 5 % of its final value at the end of the ramp at every
     corner. The levels codes stayed at 1, 1 and 2 LSB with 62 calibration clocks and model
     agreement within 1 LSB, convert at 1 LSB. The power went from 168.81 to 168.39 uW: the
     tone's phase moved with the release, and the controller's share, which follows the codes in
     the power window, from 59.5 to 57.21 uW.
   * The levels and model benches ran the same block simulations at each corner, with the same
     figures (128 to 191 s of CPU each in the 683dfc6 run). Whichever of the two comes first now
     runs them and leaves their figures under a digest of their inputs (the corner's models, the
     cells, the decks, circuits and code) in build/blocks, which make signoff empties; the other
     reads them and names the folder of the runs (urbsar/blocks.py, shared_blocks).

   Tried and not kept: a larger truncation tolerance for the offset record (xtrtol = 14 and 21
   took 16 and 20 % fewer iterations, but moved one sample's untrimmed offset by three 32 uV
   search steps and its trimmed offset by up to 0.19 mV).

   In the CI run of commit 6ecd009 make check took 1751 s (29.2 minutes) and 135 CPU-minutes,
   within the budget, with every row as in the 683dfc6 run except the power (168.39 uW): levels
   1, 1 and 2 LSB, every offset sample within 0.40 mV after the trim with two of them rerun, DNL
   0.25 and INL 1.077 LSB and SNDR 57.87 dB at ss_cold, msb_settling 0.110 LSB. The offset runs
   took 41.6 s of wall time each on average there.

   The next CI run, of commit 088a2ba (the same code, with only the docs changed), took 2268 s and
   182 CPU-minutes, with the same figures: its offset runs took 58.7 s each on average. The same
   offset record alone took 32.8 to 35.5 s of CPU at different hours of the day, and six at once
   38.9 s on average at one hour against 42.2 s at another, so the machine's speed under load moves
   from run to run, by more than the margin. One more cut followed: the rdac's configuration
   factors with KLU (signoff/rdac.toml), and rdac_ron took 17 s of CPU in place of 56 s at tt with
   the same on-resistance and tap errors to seven digits at every corner. KLU was tried and not
   kept elsewhere: ngspice's .noise does not run with it ('Noise simulation is not (yet) supported
   with option KLU'), which rules it out for the options of the converter's and the comparator's
   configurations; in the cdac's configuration it was about 20 % faster but moved the tap steps of
   the review's vrefn run by up to 0.0015 LSB; and the model's settle and array decks gained 1.4
   and 3.2 s at tt and its sampler deck none (17.8 s against 17.1 s). A core utilisation of 30 % in place of 40 % for the controller's flow saved
   55 s of its 532 s of CPU and was not kept either, since it would change the routed controller
   for little. In the CI run of commit 7b9b850 make check took 1994 s and 154 CPU-minutes, with the
   same figures again and two offset records rerun, and in that of commit 1b8b05b (only docs, the
   open-items list and a comment changed) 2239 s and 175 CPU-minutes: both budgets are met, with
   a thin margin when the machine is busy.

The levels bench read block figures that the model bench had stored
   The levels and model benches shared their block runs at each corner through a store under a
   digest of their inputs, so one bench read figures that another run had made. Each now runs the
   block simulations that it needs: the model bench all of them, the levels bench the static ones
   of its model codes (settling, trim, string and array), without the sampler's tracking run and
   the .noise decks. At tt the shared block runs took 64.2 s of CPU (sampler 9.3, settling 19.3,
   trim 24.8, .noise 0.8, reference 5.1, array 4.9; ``signoff sim signoff/urbsar.toml model
   --corner tt`` on commit 6865e13), and the levels bench's own static runs take 59.3 s (settling
   21.8, trim 28.2, reference 4.0, array 5.3; ``signoff sim signoff/urbsar.toml levels --corner
   tt`` on commit 34da716 with the working tree's reordered inputs, 2026-12-25), its whole run
   4.6 CPU-minutes. Before, whichever bench came first paid the 64 s and the other nothing; now
   the model bench pays its own runs and the levels bench about 60 to 80 s more a corner.

The bootstrapped sampler and the drawn bias added about 17 CPU-minutes
   The sampler's configuration took 6.6 CPU-minutes (``signoff run signoff/sampler.toml`` with
   two runs at once, 2026-12-26), the ron bench 134 s in place of 18 s at ss_cold, because the
   extracted rdac now stays in the matrix through the sampler's clocked windows, and the model's
   clocked sampler run 148 s in place of 9 s at ss_cold. The levels bench runs its own static
   block simulations, about 60 to 80 s a corner, now that no bench reads another's figures, and
   the settling run's third conversion adds about a quarter to it. The bias's configuration takes
   18 s. Three cuts give most of it back:

   * The model's sampler run drops its on-resistance windows, which the model does not read (the
     ron bench and the sampler's configuration measure it), and takes a 0.5 ns largest step in
     place of 0.1 ns: 38 s at ss_cold against 80 s with the same windows at 0.1 ns, with the same
     delays within 0.5 ps and offsets within 1 uV, and the same SNDR to 0.001 dB (``signoff sim
     signoff/urbsar.toml model --corner ss_cold`` on two copies of the tree, 2026-12-26).
   * The power bench's kit-cell controller runs at reltol = 1e-3: 276 s of CPU in place of 529 s
     for the same record, with the controller's power over the same 11.5 clocks 1.0 % lower
     (54.04 against 54.58 uW; ngspice on the deck of one power run, 2026-12-26). Gear with 1e-3
     took 271 s and read 3.2 % higher, trapezoidal integration with 1e-4 418 s and 1.1 % higher.
     The power bench at tt then read 167.05 uW, the controller 56.62 uW of it (``signoff sim
     signoff/urbsar.toml power --corner tt``, 2026-12-26).
   * The drawn cells' five configurations run in two chains beside the converter's six cores
     (the Makefile's signoff target): the rdac and the array in one, the bias, the comparator and
     the sampler in the other.

A planted fault's rebuild of the bias failed on the kit's PCell library
   In the CI run of commit c236a8b the bias fault's rebuild stopped while KLayout loaded the kit's
   PCells: ``FileNotFoundError: /tmp/bondpad_code_pre.py``. The library writes each PCell's
   preprocessed code to a fixed name in the temporary folder and removes it once loaded, so two
   layouts built at once (the bias fault's rebuild in the converter's configuration beside the
   array fault's in its own) take each other's file away. signoff counts a failed build as no
   catch, and the converter's configuration ended SIGNOFF FAIL on its faults while all 19 of its
   rows passed. Every layout build now runs KLayout with a temporary folder of its own under
   build/tmp (layout/layout.mk); four cells built at once then finished cleanly (make -B, by
   hand, 2026-12-26).

