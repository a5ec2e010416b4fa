* d_cosim smoke test of the SAR controller

.param period = {1 / 24e6}

* Sources
vdd vdd 0 1.2
vclk clk 0 pulse(0 1.2 0 100p 100p {period / 2 - 100p} {period})
vreset rst_n 0 pwl(0 0 100n 0 100.1n 1.2)

* Comparator stand-in
* High through the first four trim bits, then high at every odd clock edge,
* so that each conversion reads 0101010101 (341) and the trim reads 120.
vqcal qmid 0 pwl(0 1.2 1700n 1.2 1700.1n 0)
vqconv q qmid pulse(0 1.2 {64.5 * period} 100p 100p {period - 100p} {2 * period})

* Bridges into the controller
abridge_in [clk rst_n q] [dclk drst_n dq] bridge_in
.model bridge_in adc_bridge(in_low = 0.6 in_high = 0.6 rise_delay = 100p fall_delay = 100p)

* Controller
* d_cosim adds its own output delay, 1 ns unless set.
acontroller [dclk drst_n dq] [dsel31 dsel30 dsel29 dsel28 dsel27 dsel26 dsel25 dsel24 dsel23 dsel22
+ dsel21 dsel20 dsel19 dsel18 dsel17 dsel16 dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8
+ dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0 dsample dcal db4 db3 db2 db1 db0 dtrim6 dtrim5
+ dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcmp_en ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2
+ ddout1 ddout0 dvalid dcal_done] null controller
.model controller d_cosim(simulation = "ivlng" sim_args = ["$ROOT/build/sar_ctrl.vvp"] delay = 100p)

* Bridges out of the controller
abridge_taps [dsel31 dsel30 dsel29 dsel28 dsel27 dsel26 dsel25 dsel24 dsel23 dsel22 dsel21 dsel20
+ dsel19 dsel18 dsel17 dsel16 dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6
+ dsel5 dsel4 dsel3 dsel2 dsel1 dsel0] [sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22
+ sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5
+ sel4 sel3 sel2 sel1 sel0] bridge_out
abridge_status [dsample dcal db4 db3 db2 db1 db0 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ dcmp_en ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0 dvalid dcal_done]
+ [sample cal b4 b3 b2 b1 b0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp_en dout9 dout8 dout7
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid cal_done] bridge_out
.model bridge_out dac_bridge(out_low = 0 out_high = 1.2 out_undef = 0.6 t_rise = 100p t_fall = 100p)

.control
set num_threads=1
tran 0.1n 4.8u
meas tran t_done when v(cal_done) = 0.6 rise = 1
meas tran t_valid when v(valid) = 0.6 rise = 1
let cal_cycles = floor(t_done / 41.6666667e-9) - floor(100e-9 / 41.6666667e-9)
let trim_code = 1*(v(trim0) gt 0.6) + 2*(v(trim1) gt 0.6) + 4*(v(trim2) gt 0.6) + 8*(v(trim3) gt 0.6) + 16*(v(trim4) gt 0.6) + 32*(v(trim5) gt 0.6) + 64*(v(trim6) gt 0.6)
let dout_low = 1*(v(dout0) gt 0.6) + 2*(v(dout1) gt 0.6) + 4*(v(dout2) gt 0.6) + 8*(v(dout3) gt 0.6) + 16*(v(dout4) gt 0.6)
let dout_high = 1*(v(dout5) gt 0.6) + 2*(v(dout6) gt 0.6) + 4*(v(dout7) gt 0.6) + 8*(v(dout8) gt 0.6) + 16*(v(dout9) gt 0.6)
let dout_code = 32 * dout_high + dout_low
let trim_read = trim_code[length(trim_code) - 1]
let dout_read = dout_code[length(dout_code) - 1]
print cal_cycles
print trim_read
print dout_read
.endc

.end
