* urbsar decision instants, shared by benches/dac_settle.sp and benches/model/settle.sp
* Decision instant after a select edge, at each corner, from scripts/decision_timing.py on the
* levels waveforms of that corner (signoff sim of levels on 2026-12-25, extracted rdac, cdac,
* preamp and latch). A select reaches the rdac 0.25 to 0.31 ns after the rising clock edge, the
* strobe rises 0.26 to 0.54 ns after the falling edge, and the preamp's time constant, fitted
* as one pole, is 1.24 to 2.08 ns, so the comparator decides on the top plate as it was that
* long before the strobe.
.param decide_tt = 19.31n
.param decide_ss = 18.94n
.param decide_ff = 19.52n
