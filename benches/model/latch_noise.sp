* urbsar model: latch noise midway through its integration
.include @HEADER@
.include @NETLIST@

* supply through 1 Ohm
vsup vdds 0 {vdd}
rsup vdds vdd 1

* inputs at the preamp's output common mode, moved apart by one differential source
vcm cm 0 @INPUT_V@
vdiff diff 0 dc 0 ac 1
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* clock low with cmp_en high holds the strobe on, trim code at its centre
vclk clk 0 0
ven cmp_en 0 {vdd}
vtr0 trim0 0 0
vtr1 trim1 0 0
vtr2 trim2 0 0
vtr3 trim3 0 0
vtr4 trim4 0 0
vtr5 trim5 0 0
vtr6 trim6 0 {vdd}

xlatch inp inn clk cmp_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 q vdd 0 latch

* The integrating and regenerating nodes have no operating point of their own while the
* latch integrates. Ideal inductors hold them at their levels midway through the
* integration, and at the noise run's frequencies they are open and make no noise.
vintegrating integrating 0 @INTEGRATING_V@
lda integrating xlatch.da 1e9
ldb integrating xlatch.db 1e9
vregenerating regenerating 0 @REGENERATING_V@
lxa regenerating xlatch.xa 1e9
lxb regenerating xlatch.xb 1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tail_v = v(xlatch.tail)
let pair_a = -i(vintegrating)
print tail_v pair_a
noise v(xlatch.da, xlatch.db) vdiff dec 20 1k 100g
setplot previous
wrdata latch_noise.dat onoise_spectrum inoise_spectrum
.endc

.end
