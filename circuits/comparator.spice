* urbsar comparator

* Wires between the bias, the preamp and the latch
.subckt comparator_wires ibias outp outn vss
* about 50 um of wire to the preamp
cwibias ibias vss 5f
* about 20 um each to the latch
cwoutp outp vss 3f
cwoutn outn vss 3f
.ends comparator_wires

.subckt comparator inp inn clk cmp_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 q vdd vss
xbias ibias vdd vss bias
xpre inp inn outp outn ibias vdd vss preamp
xlatch outp outn clk cmp_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 q vdd vss latch
xwires ibias outp outn vss comparator_wires
.ends comparator
