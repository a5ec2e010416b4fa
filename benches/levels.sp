* urbsar levels: eight static inputs after calibration under a live tone
.include converter.inc

.param vdd = 1.2
.param fin = 977k
.param tconvert = {trelease - 0.3 * period + 62 * period}
.param tlevels = {tconvert - 6 * period}
.param tstop = {tconvert + 99 * period}

* -1 dBFS near-Nyquist tone during calibration, then the static inputs
* Each level changes in the middle of the previous conversion's bit trials. The first
* conversion after calibration takes 997.6 mV, which a bootstrap capacitor left empty by the
* calibration could not pass.
bsource vsrc 0 v = time < tlevels ? 0.5 + 0.4456 * sin(6.283185307 * fin * time) : v(level)
vlevel level 0 pwl(0 0.997559
+ {tlevels + 12 * period} 0.997559 {tlevels + 12 * period + 1n} 0.002441
+ {tlevels + 24 * period} 0.002441 {tlevels + 24 * period + 1n} 0.248535
+ {tlevels + 36 * period} 0.248535 {tlevels + 36 * period + 1n} 0.251465
+ {tlevels + 48 * period} 0.251465 {tlevels + 48 * period + 1n} 0.373535
+ {tlevels + 60 * period} 0.373535 {tlevels + 60 * period + 1n} 0.626465
+ {tlevels + 72 * period} 0.626465 {tlevels + 72 * period + 1n} 0.748535
+ {tlevels + 84 * period} 0.748535 {tlevels + 84 * period + 1n} 0.751465)

* A 2 ns largest step with the trapezoidal integration of converter.inc. With gear and 1 ns the
* record on the drawn core stopped on a too small time step at ss_cold, and with gear and 0.9 ns
* it finished; the trapezoidal record finishes at every corner in fewer points (design notes).
.tran 2n {tstop}

.control
* Keep the default trtol. The bridges would lower it to 1 for the whole circuit,
* which doubles the run time and moved the top plate by under 25 uV.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save clk rst_n cal_done valid sample vsrc q trim0 trim1 trim2 trim3 trim4 trim5 trim6 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 xdut.top xdut.xcomparator.outp xdut.xcomparator.outn xdut.xcomparator.xlatch.eval sel8 sel12 sel16 sel20 sel24
run
wrdata levels.dat clk rst_n cal_done valid sample vsrc q trim0 trim1 trim2 trim3 trim4 trim5 trim6 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 xdut.top xdut.xcomparator.outp xdut.xcomparator.outn xdut.xcomparator.xlatch.eval sel8 sel12 sel16 sel20 sel24
.endc
.end
