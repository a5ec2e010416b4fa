* SAR controller gate power at 24 MHz

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/sar_ctrl_gates.spice

.param period = {1 / 24e6}
.option method = gear

* Supply and stimulus
vdd vdd 0 1.2
vclk clk 0 pulse(0 1.2 0 300p 300p {period / 2 - 300p} {period})
vreset rst_n 0 pwl(0 0 100n 0 100.3n 1.2)

* Comparator stand-in
* A square wave at a third of the clock rate, with edges away from the
* rising clock edges, stirs both vote outcomes and the MSB search.
vq q 0 pulse(0 1.2 {0.3 * period} 300p 300p {1.5 * period} {3 * period})

xcontroller clk rst_n q sample cal
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ b0 b1 b2 b3 b4 trim0 trim1 trim2 trim3 trim4 trim5 trim6 cmp_en
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid cal_done vdd 0 sar_ctrl_gates

* Output loads
* Each output drives one input inverter of an analog block, about 5 fF.
cload_sample sample 0 5f
cload_cal cal 0 5f
cload_cmp_en cmp_en 0 5f
cload_valid valid 0 5f
cload_cal_done cal_done 0 5f
cload_sel0 sel0 0 5f
cload_sel1 sel1 0 5f
cload_sel2 sel2 0 5f
cload_sel3 sel3 0 5f
cload_sel4 sel4 0 5f
cload_sel5 sel5 0 5f
cload_sel6 sel6 0 5f
cload_sel7 sel7 0 5f
cload_sel8 sel8 0 5f
cload_sel9 sel9 0 5f
cload_sel10 sel10 0 5f
cload_sel11 sel11 0 5f
cload_sel12 sel12 0 5f
cload_sel13 sel13 0 5f
cload_sel14 sel14 0 5f
cload_sel15 sel15 0 5f
cload_sel16 sel16 0 5f
cload_sel17 sel17 0 5f
cload_sel18 sel18 0 5f
cload_sel19 sel19 0 5f
cload_sel20 sel20 0 5f
cload_sel21 sel21 0 5f
cload_sel22 sel22 0 5f
cload_sel23 sel23 0 5f
cload_sel24 sel24 0 5f
cload_sel25 sel25 0 5f
cload_sel26 sel26 0 5f
cload_sel27 sel27 0 5f
cload_sel28 sel28 0 5f
cload_sel29 sel29 0 5f
cload_sel30 sel30 0 5f
cload_sel31 sel31 0 5f
cload_b0 b0 0 5f
cload_b1 b1 0 5f
cload_b2 b2 0 5f
cload_b3 b3 0 5f
cload_b4 b4 0 5f
cload_trim0 trim0 0 5f
cload_trim1 trim1 0 5f
cload_trim2 trim2 0 5f
cload_trim3 trim3 0 5f
cload_trim4 trim4 0 5f
cload_trim5 trim5 0 5f
cload_trim6 trim6 0 5f
cload_dout0 dout0 0 5f
cload_dout1 dout1 0 5f
cload_dout2 dout2 0 5f
cload_dout3 dout3 0 5f
cload_dout4 dout4 0 5f
cload_dout5 dout5 0 5f
cload_dout6 dout6 0 5f
cload_dout7 dout7 0 5f
cload_dout8 dout8 0 5f
cload_dout9 dout9 0 5f

.control
set num_threads=1
save clk rst_n cal_done sample vdd#branch
tran 1n STOP_TIME
meas tran calibration_current avg vdd#branch from=125n to=CAL_STOP
let calibration_uw = -1.2 * calibration_current * 1e6
print calibration_uw
CONVERSION_LINES
.endc

.end
