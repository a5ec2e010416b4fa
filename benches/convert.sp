* urbsar convert: a slow ramp and half a period of a slow sine
.include converter.inc

.param vdd = 1.2
.param tconvert = {trelease - 0.3 * period + 62 * period}
.param tsine = {tconvert + 144 * period}
.param tstop = {tconvert + 291 * period}

* twelve conversions up the ramp, twelve down the sine
* The slopes stay under 0.25 V/us, so the tracking delay is under 0.2 LSB.
bsource vsrc 0 v = time < tconvert ? 0.008 : time < tsine ? 0.008 + 0.984 * (time - tconvert) / (144 * period) : 0.5 + 0.492 * cos(3.14159265 * (time - tsine) / (144 * period))

* a 2 ns largest step with the trapezoidal integration of converter.inc (design notes)
.tran 2n {tstop}

.control
* Keep the default trtol. The bridges would lower it to 1 for the whole circuit,
* which doubles the run time and moved the top plate by under 25 uV.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save clk rst_n cal_done valid sample vsrc q dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
run
wrdata convert.dat clk rst_n cal_done valid sample vsrc q dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
.endc
.end
