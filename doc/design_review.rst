Design review
=============

The plan was reviewed before design work by readers who had no part in it, each working concrete
cases through it by hand. The table keeps every fault that was shown, with its fix and the run that
covers it. A second reading of the plan added the next two rows, and the review of the first
release the next six, the last two of which release 0.3 carries. The next five rows come from the
review of the plan for the drawn core and the bootstrapped sampler, the last three of them on the
bootstrapped sampler, and the last four rows from the review of the plan for release 0.5.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ss_cold, input 0.7495 V: the second and third MSB trials (tap 16 to 24, 24 to 20) do not
       settle to 0.25 LSB in 16 ns with 31 off tap switches on each bus, so the code reads 768
     - serious
     - Two-level tap mux (four groups of eight), NMOS-only and PMOS-only switches near the rails,
       string of about 20 kOhm
     - levels bench inputs within 2 LSB of taps 8, 12, 20 and 24 at every corner; dac_settle bench
   * - tt: charge injected by the top-plate switch (1.5 to 5 mV) is not seen by a trim made with the
       switch closed
     - serious
     - Each trim bit closes the top switch for one clock, then votes over seven strobes on the
       floating top plate
     - convert at tt, levels at every corner, offset bench through the hold path
   * - Start-up with a live baseband tone: the bottom plates track vin during the search and the
       current through the top switch looks like 5 to 21 mV of offset
     - serious
     - cal keeps the bottom segments open and holds every bottom plate on tap 16
     - levels bench drives a -1 dBFS near-Nyquist tone during calibration
   * - The power run with the controller as kit cells takes 27 to 35 CPU-minutes, over the default
       time-out
     - serious
     - The power bench has its own minutes setting and a record of calibration plus the
       conversions around its one-conversion window
     - CI wall time, recorded in the README
   * - Release 0.2 needs DRC, LVS and extraction of the string, and no locked configuration of kind
       analog exists to judge them
     - serious
     - A second configuration of kind analog is written with the layout
     - pending until the layout exists
   * - ff_hot: long-channel switches near the rails leak up to 1.3 uA through an 8 kOhm tap source
     - moderate
     - Short channels near the rails, long channels only on middle taps
     - levels at ff_hot with inputs near both rails; ron bench
   * - The SNDR budget left out the reference-node kT/C and referred the comparator noise wrongly
     - moderate
     - 120 uV each for comparator and reference node, SNDR taken as the median of 200 draws
     - the model's sndr row (not built yet)
   * - rst_n released at the end of the supply ramp lets the trim vote at half bias current
     - moderate
     - rst_n is held 2 us after the supplies and references are final, and settle_us counts from the
       end of the ramp, floored at 0
     - startup bench; the levels, convert and power benches release reset 0.2 us after a 0.5 us
       ramp, a harder case than the rule
   * - The controller at 24 MHz takes 60 to 86 uW ungated, against a 50 uW line
     - moderate
     - Clock-gate the select, trim and output banks, and let the one-hot select be the search state
     - power bench
   * - A binary trim search leaves up to one step of residual, not half
     - minor
     - Seven trim bits, step at most 0.6 mV at every corner
     - offset bench
   * - The capacitor weights were listed in the reverse of the bit order
     - minor
     - bp_i carries 2^i units for i = 0 to 4, bp5 the dummy
     - convert and levels benches
   * - An input at exactly a tap threshold leaves q undecided at the sampling edge, and two tap
       flip-flops could disagree, selecting two taps or none
     - serious
     - q is captured in one flip-flop whose output chooses between two registered candidate tap
       vectors, so a late decision delays the select but never corrupts it
     - controller testbench (one-hot check every cycle)
   * - The reset rule named only vdd, so calibration could run while vcm or vrefh were still
       rising and lock a wrong trim code
     - serious
     - Reset must stay asserted until 2 us after vdd, vrefh, vcm and clk are all final
     - levels, convert and power benches (vdd, vrefh, vcm and the clock ramp together, rst_n 1 us
       later, half the rule's wait); the offset bench, which has no vrefh, releases reset 0.67 us
       after its ramp; the bias is within 0.003 % of its final current 0.1 us after the ramp at
       ss, -40 C
   * - CI took 72 to 111 minutes on 8 cores, 461 CPU-minutes in the slower run, so a run on a
       2-core machine would miss the 120-minute limit; the power bench's kit-cell run alone took
       66 to 100 CPU-minutes and each offset run 1.6 to 3
     - serious
     - The power bench starts the controller's kit cells two clocks before its window from the
       RTL's register state (its storage nodes held at their levels for the operating point) and
       checks every output against the RTL once a clock. The offset run ends one clock after its second search and
       releases reset 1.0 us after the ramp, and the comparator characterisation runs only with
       the crossings. The offset bench holds the array's units alone in place of the static cdac,
       and dac_settle gave way to the model's shorter settling run. The converter benches release
       reset 1 us (now 0.2 us) after a 0.5 us ramp, the offset search starts 4 clocks after its ramp, and the
       power is measured over one conversion. In the CI run of commit 1b6c4ce make check took
       29.0 minutes and its simulations 157 CPU-minutes. With the array and the comparator drawn
       and extracted, the converter and offset records integrate trapezoidally with a 2 ns
       largest step, the kit-cell controller's storage nodes are held through switches for its
       operating point, and make check took 35.9 minutes and 217 CPU-minutes in the CI run of
       commit 683dfc6, over the budget. The converter records now factor with KLU, the levels
       and model benches share their block runs, and the converter signs off on six of eight
       cores with the drawn cells on one more, since a fully loaded machine cost about 45 % more
       CPU time a run: make check took 29.2 minutes and 135 CPU-minutes in the CI run of commit
       6ecd009, 37.8 and 182 in that of 088a2ba (the same code on a busier machine), and, with
       the rdac's bench on KLU too, 33.2 and 154 in that of 7b9b850 and 37.3 and 175 in that of
       1b8b05b
     - CI's own figures: make check's wall and CPU time and each bench's run time, printed by
       .ci/run and kept in the README
   * - ss_cold: the MSB trials left 0.98 LSB 16 ns after a select change, an error that becomes DNL
       at the tap thresholds
     - serious
     - The bench measures at the comparator's decision instant read from the levels waveforms, over
       trials 2 to 5 on both sides of mid-rail, with the first trial printed apart. The string went
       from 20 to 16 kOhm, every PMOS mux switch sits in its own n-well tied to its far node, and
       the drawn mux places each tap switch under its tap
     - msb_settling row of the project's own configuration at every corner, on the extracted rdac;
       levels at every corner
   * - 7 of 80 offset runs stopped with 'Timestep too small' during near-balanced latch
       regeneration, so the offset row was void
     - serious
     - The cause is a Newton step that diverges while the latch regenerates slowly, after which
       the PSP model returns NaN and ngspice cannot recover. Tolerances, integration methods and
       step guards did not remove it (design notes). The offset bench reruns a record that stops
       so once with chgtol = 1e-16, the same deck simulated more accurately, and a rerun that stops
       again fails the bench
     - offset rows (40 samples at -40 C and 85 C, ss_cold); all 80 gave their figures in the CI
       run of commit f3638dd, four of them after a rerun; levels and the power bench's converter
       run rerun the same way
   * - circuits/rdac.spice is written by a script while the README called every block hand-written
     - minor
     - The README names rdac.spice as written by scripts/gen_rdac.py, which is kept beside it
     - the README's table of folders
   * - The comparator's .noise estimate (193 to 235 uV) is twice the 120 uV of the SNDR budget
     - serious
     - A cap_cmim across the preamp's outputs lowers its pole from about 200 to 105 MHz at
       ss_cold; the estimate is now 152 to 198 uV at the input (80 to 96 uV from the reference
       node), and the decision instants of the settling run come from the slower preamp
     - model bench at every corner: sndr row met, 57.70 to 58.20 dB in the CI run of commit
       f3638dd, 0.3 dB short of the 1 dB margin at ss_cold; msb_settling row
   * - ss_cold: the sampler's signal-dependent delay (390 ps) is 2.6 times the plan's 150 ps
     - serious
     - The bottom PMOS switches sit in a well switched to vin while tracking and to vdd while
       holding, and the top-plate NMOS went from 4/0.2 to 3/0.4 um: the span fell to 246 ps and
       the slope-borne error from 0.48 to 0.20 mV at ss_cold (design notes); the span is still
       1.6 times the plan's, which the model carries into its SNDR
     - model bench at every corner (sndr row, met in the CI run of commit f3638dd); ron bench
       (275 Ohm at ss_cold)
   * - ss_cold, the 0.25 V trial into tap 8 or 24 with the array drawn: the plates' capacitance to
       the substrate, which the cap_cmim model lacks, and a dummy ring on vrefn load vrefn and
       push msb_settling (0.200 LSB) over its 0.25 LSB row
     - serious
     - The dummy ring sits on vss, the bottom-plate lines run under the plates, and grounded metal
       only fills gaps. The drawn array still adds 30 to 35 fF on vrefn against a 25 fF budget
       (listed as out of reach after three recorded layouts), so the string went from 16 to
       15 kOhm; the wires between the blocks, now estimated apart from the leaves, load the top
       plate with about 40 fF in place of 73 fF
     - cdac_vrefn in signoff/cdac.toml, extracted against schematic at every corner;
       msb_settling at ss_cold with the array drawn: 0.112 LSB (model bench, signoff sim,
       2026-12-25) against 0.200 LSB on the schematic
   * - tt, the convert ramp near tap 31: a top-plate line across a dummy on vrefn couples a
       tap-dependent charge, about 0.6 LSB at tap 31 for 1 fF, which no row sees
     - serious
     - The ring sits on vss and the top plate's TopMetal1 straps cross no dummy. The cdac
       configuration steps vrefn from tap 16 to taps 0 and 31 with every plate following and
       compares the top plate's step with the array's attenuation, and a planted ring on vrefn
       must fail it
     - tap0_step and tap31_step in signoff/cdac.toml (within 0.067 LSB at every corner; the
       planted ring reads 2.5 to 3.1 LSB); convert at tt and levels at every corner with the
       array drawn, 2.4 mV and 997.6 mV inputs included
   * - Every corner, the first valid code after cal_done: a bootstrap capacitor recharged only in
       the conversion clocks is empty after reset and calibration, and the first code reads about
       512
     - serious
     - The capacitor is recharged whenever it is not boosting, in reset and calibration too
     - The levels bench converts 997.6 mV first after cal_done, which an empty capacitor could not
       pass, and refuses a record that starts otherwise: code 1021 (ideal 1021) at ss_cold and
       ff_hot on the bootstrapped sampler (``signoff sim signoff/urbsar.toml levels``,
       2026-12-26), and at every corner in the CI run that the README names
   * - ron_sampler and the model's sampler run sweep vin in DC, where a bootstrap capacitor is
       empty, so they would measure an unboosted switch
     - serious
     - A hold phase charges the capacitor before each tracking measurement, windows of at most
       83 ns, one input step per window
     - ron and the model's sampler run print the boosted gate's lowest drive above vin (0.987 V at
       ss_cold); sampler_ron in signoff/sampler.toml, 58.8 Ohm at ss_cold against 234.9 kOhm that
       the DC deck read on the unboosted switch at tt (design notes)
   * - ff_hot: the SNDR targets rest on the preamp's current, which cannot pay for them; 120 to
       135 uV of the comparator's estimate does not fall with current
     - serious
     - The estimate is split into preamp, latch and reference node, each lever is chosen by its
       measured cost, and the 59 dB stretch stays printed as missed where the sum shows it out
       of reach
     - The model bench prints the preamp's, the latch's and the reference node's shares at the
       input: 120.8, 28.4 and 91.4 uV at ss_cold (``signoff sim signoff/urbsar.toml model``,
       2026-12-26). The string's area and the comparator's current were tried on copies of the
       tree, and the three records are listed with the SNDR stretch in signoff/pending
   * - ss_cold, vin = 0.4995 V: the falling boosted gate of an NMOS-only switch pushes the
       floating plates about 0.12 V below vin before conv closes the cdac switches, so the first
       trial approaches tap 16 from below and code 511 loses 0.4 to 0.6 LSB of width
     - serious
     - The gate line falls over about 1 ns, so most of its charge leaves through vin, and a
       compensation line rising by vin through 38 fF of MIM, with 6 fF from a node that rises by
       vdd, lifts the plates back; it floats once conv is high. The model's settling run adds a
       third conversion 0.5 mV under tap 16, whose first trial counts in msb_settling
     - plate_drop_mv of sampler_clocked: +31.6, -48.5 and +44.0 mV at tt, ss_cold and ff_hot
       (``signoff run signoff/sampler.toml``, 2026-12-26); the first trial's error 0.041, 0.0009
       and 0.045 LSB at tt, ss_cold and ff_hot in msb_settling (model bench, CI run of commit
       628c222)
   * - ff_hot, vin = 0 and 1.0 V: the booster's gate line falls by vin + 0.9 vdd after the top
       plate floats, and 1 fF from it to the top plate is 1.5 LSB of offset and 1.3 LSB of gain
       error that the trim, run with the booster idle, never sees
     - serious
     - The booster's nodes stay away from the top plate and the top switch's drain, shielded, with
       about 0.1 fF in all once drawn. signoff/sampler.toml holds the error that the booster's
       turn-off leaves in the top plate's charge to 0.25 LSB at every corner
     - top_charge_error: 0.0014, 0.0010 and 0.0020 LSB at tt, ss_cold and ff_hot on the schematic
       (``signoff run signoff/sampler.toml``, 2026-12-26); 1 fF planted from the gate line to the
       top plate reads 1.70 and 3.05 LSB at ff_hot. The drawn sampler decides the row
   * - A busy machine: release 0.4 already took 182 CPU-minutes, and two more configurations with
       about ten clocked sampler decks and three start-up decks would take make check to 205 to
       215 CPU-minutes and the drawn cells' one-core chain to the wall-time limit
     - serious
     - One clocked hold, track and hold deck a corner (sampler_clocked) gives the delay span, the
       stress, the plates' drop and the top plate's error; the drawn cells' configurations run in
       two chains; the model's sampler run and the power bench's kit-cell controller were cut
       (design notes, "The bootstrapped sampler and the drawn bias added about 17 CPU-minutes")
     - CI's wall and CPU time in the README, with the run that made them
   * - ss_cold: the plan credited the bootstrapped switch with removing the top switch's
       slope-borne error as well, which the top switch keeps, so its SNDR gain was overstated
     - moderate
     - The switch is priced with the slope error kept, and sndr_58 holds the model's SNDR to 58 dB
       at every corner
     - sndr and sndr_58 at ss_cold: 58.56 dB with a 24.4 ps delay span, against 57.87 dB with the
       transmission gate (``signoff sim signoff/urbsar.toml model --corner ss_cold``, 2026-12-26),
       and 59.03 dB with the string's larger units (CI run of commit 628c222)
