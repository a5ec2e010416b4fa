* urbsar offset: comparator offset before and after the start-up trim
* The sampler, the array's units and the comparator run through the hold path, as in
* a conversion. A harness around the controller first searches the trip point with
* the trim at its centre code, then lets the controller calibrate, then searches
* again with the trim that the controller found. Each search moves every bottom
* plate in 32 uV steps from the level that was sampled. urbsar/offsetbench.py runs
* this deck, and runs a record that stops with 'Timestep too small' once more with a
* charge tolerance of 1e-16 (see the design notes).
.include ../circuits/comparator.spice
.include ../circuits/urbsar.spice

.param vdd = 1.08
.param period = {1 / 24e6}
.param tramp = 0.5u
.param step = 32u

* The harness holds the top plate on vcm for 4 clocks after the ramp (SETTLE_CLOCKS + 1),
* searches for 12 clocks, releases reset and calibrates for 63, and searches again for 12.
* The untrimmed search starts 0.17 us and reset is released 0.67 us after the ramp, in place
* of the 2 us of the reset rule, because the bias current is within 0.003 % of its final
* value 0.1 us after the ramp at ss, -40 C.
.param settle = 4
.param tstop = {tramp + (settle + 87) * period}

* supplies and references
vsupply vdd_source 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_source vdd 1
vground vss 0 0
vcommon vcm_source 0 pwl(0 0 {tramp} 0.5)
rcommon vcm_source vcm 100
vinput vin_source 0 pwl(0 0 {tramp} 0.5)
rinput vin_source vin 200

* search level on the bottom plates, through the tap's source resistance. The level is a
* weighted sum of the bridged search bits, so it moves continuously along their 100 ps edges
* instead of jumping by up to 32 mV in zero time.
bsearch vdac 0 v = 0.5 + step * (1 * v(s0) + 2 * v(s1) + 4 * v(s2) + 8 * v(s3) + 16 * v(s4) + 32 * v(s5) + 64 * v(s6) + 128 * v(s7) + 256 * v(s8) + 512 * v(s9) + 1024 * v(s10)) / vdd - 1024 * step
rsearch vdac vrefn 4k

* clock
vclock clk_source 0 pulse(0 {vdd} {tramp} 300p 300p {period / 2 - 300p} {period})
rclock clk_source clk 50

* hold path and comparator
* cal stays high and b at 0 in this bench, so the cdac's switches would hold every
* bottom plate on vrefn for the whole record; the array's 32 units sit there directly.
xsampler vin vcm top vrefn vrefn vrefn vrefn vrefn vrefn sample cal conv vdd vss sampler
cconv conv 0 5f $ cdac conv input
xc0 top vrefn cap_cmim w=4u l=4u
xc1 top vrefn cap_cmim w=4u l=4u
xc2 top vrefn cap_cmim w=4u l=4u
xc3 top vrefn cap_cmim w=4u l=4u
xc4 top vrefn cap_cmim w=4u l=4u
xc5 top vrefn cap_cmim w=4u l=4u
xc6 top vrefn cap_cmim w=4u l=4u
xc7 top vrefn cap_cmim w=4u l=4u
xc8 top vrefn cap_cmim w=4u l=4u
xc9 top vrefn cap_cmim w=4u l=4u
xc10 top vrefn cap_cmim w=4u l=4u
xc11 top vrefn cap_cmim w=4u l=4u
xc12 top vrefn cap_cmim w=4u l=4u
xc13 top vrefn cap_cmim w=4u l=4u
xc14 top vrefn cap_cmim w=4u l=4u
xc15 top vrefn cap_cmim w=4u l=4u
xc16 top vrefn cap_cmim w=4u l=4u
xc17 top vrefn cap_cmim w=4u l=4u
xc18 top vrefn cap_cmim w=4u l=4u
xc19 top vrefn cap_cmim w=4u l=4u
xc20 top vrefn cap_cmim w=4u l=4u
xc21 top vrefn cap_cmim w=4u l=4u
xc22 top vrefn cap_cmim w=4u l=4u
xc23 top vrefn cap_cmim w=4u l=4u
xc24 top vrefn cap_cmim w=4u l=4u
xc25 top vrefn cap_cmim w=4u l=4u
xc26 top vrefn cap_cmim w=4u l=4u
xc27 top vrefn cap_cmim w=4u l=4u
xc28 top vrefn cap_cmim w=4u l=4u
xc29 top vrefn cap_cmim w=4u l=4u
xc30 top vrefn cap_cmim w=4u l=4u
xc31 top vrefn cap_cmim w=4u l=4u
* top-plate parasitics of the cdac's netlist (urbsar/offsetbench.py fills them in), and the
* wires between the blocks, with every bottom plate on vrefn
ctoplates top vrefn @TOP_TO_PLATES@
ctopground top vss @TOP_TO_GROUND@
xwires top vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vss urbsar_wires
xcomparator top vcm clk cmp_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 q vdd vss comparator
cq q 0 5f


* harness and controller through d_cosim
abridge_in [clk q] [dclk dq] bridge_in
.model bridge_in adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 100p fall_delay = 100p)
aharness [dclk dq] [drst_n dsample dcal dcmp_en dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 db4 db3 db2 db1 db0
+ ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 dphase_untrimmed dphase_trimmed dfinished] null harness
.model harness d_cosim(simulation = "ivlng" sim_args = ["$ROOT/build/offset_harness.vvp"] delay = 100p)
abridge_out [drst_n dsample dcal dcmp_en dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 db4 db3 db2 db1 db0
+ ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 dphase_untrimmed dphase_trimmed dfinished]
+ [rst_n sample cal cmp_en trim6 trim5 trim4 trim3 trim2 trim1 trim0 b4 b3 b2 b1 b0
+ s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 phase_untrimmed phase_trimmed finished] bridge_out
.model bridge_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd / 2} t_rise = 100p t_fall = 100p)

* Start from rest with uic. Every source is at 0 V at time 0, so the operating point
* is all zero, and its gmin and source stepping only cost time.
* Trapezoidal integration and a 2 ns largest step take about 28 % fewer iterations than
* gear and 1 ns, for the same trip points within one 32 uV search step (design notes).
.tran 2n {tstop} uic
.options method=trap

.control
* Keep the default trtol. The bridges would lower it to 1 for the whole circuit,
* which doubles the run time and moved the top plate by under 25 uV.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save vdac phase_untrimmed phase_trimmed finished q sample cal cmp_en top
run
wrdata offset.dat vdac phase_untrimmed phase_trimmed finished q sample cal cmp_en top
.endc
.end
