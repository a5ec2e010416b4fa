* urbsar converter testbench core
* Shared by the whole-converter benches. The including deck defines the input
* source vsrc and the run. The supplies, references and clock ramp together,
* and rst_n is released 0.2 us after they are all final (see the design notes).

* Trapezoidal integration with a 2 ns largest step (in each deck's .tran) takes about a third
* fewer time points than gear with 0.9 or 1 ns; the levels record at tt gave the same codes and
* trim code with both (design notes). KLU factors the converter's matrix in about a quarter of
* the time of ngspice's default solver, which was a fifth of the record's run time.
.options method=trap klu

.param period = {1 / 24e6}
.param tramp = 0.5u
.param trelease = {tramp + 0.2u + 0.3 * period}

* supplies and references
vsupply vdd_source 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_source vdd 1
vground vss 0 0
vreference vrefh_source 0 pwl(0 0 {tramp} 1.0)
rreference vrefh_source vrefh 10
vreference_low vrefl_source 0 0
rreference_low vrefl_source vrefl 10
vcommon vcm_source 0 pwl(0 0 {tramp} 0.5)
rcommon vcm_source vcm 100

* input through the source impedance
rinput vsrc vin 200

* clock and reset
vclock clk_source 0 pulse(0 {vdd} {tramp} 300p 300p {period / 2 - 300p} {period})
rclock clk_source clk 50
vreset rst_n 0 pwl(0 0 {trelease} 0 {trelease + 300p} {vdd})

* converter
.include ../circuits/comparator.spice
.include ../circuits/urbsar.spice
xdut vdd vss vin vcm vrefh vrefl clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ b0 b1 b2 b3 b4 trim0 trim1 trim2 trim3 trim4 trim5 trim6 sample cal cmp_en q urbsar

* q drives one flip-flop input and its wire
cq q 0 5f

* controller through d_cosim, with 100 ps bridges
abridge_in [clk rst_n q] [dclk drst_n dq] bridge_in
.model bridge_in adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 100p fall_delay = 100p)
acontroller [dclk drst_n dq] [dsel31 dsel30 dsel29 dsel28 dsel27 dsel26 dsel25 dsel24 dsel23 dsel22 dsel21 dsel20 dsel19 dsel18 dsel17 dsel16 dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0
+ dsample dcal db4 db3 db2 db1 db0 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcmp_en ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0 dvalid dcal_done] null controller
.model controller d_cosim(simulation = "ivlng" sim_args = ["$ROOT/build/sar_ctrl.vvp"] delay = 100p)
abridge_taps [dsel31 dsel30 dsel29 dsel28 dsel27 dsel26 dsel25 dsel24 dsel23 dsel22 dsel21 dsel20 dsel19 dsel18 dsel17 dsel16 dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0]
+ [sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0] bridge_out
abridge_status [dsample dcal db4 db3 db2 db1 db0 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcmp_en ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0 dvalid dcal_done]
+ [sample cal b4 b3 b2 b1 b0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp_en dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid cal_done] bridge_out
.model bridge_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd / 2} t_rise = 100p t_fall = 100p)
