* urbsar comparator
.subckt comparator inp inn clk cmp_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 q vdd vss
xbias ibias vdd vss bias
xpre inp inn outp outn ibias vdd vss preamp
xlatch outp outn clk cmp_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 q vdd vss latch
.ends comparator
