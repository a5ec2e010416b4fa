* urbsar model: boosted sampler tracking delay
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/urbsar.spice

* supply ramps from 0; calibration then charges the bootstrap capacitor
vsupply vddsrc 0 pwl(0 0 10n {vdd})
rsupply vddsrc vdd 1
vvcm vcmsrc 0 0.5
rvcm vcmsrc vcm 100

* taps 16 and 17 through 3 kOhm, about a middle tap of the string, in place of the rdac,
* which would more than double the run for a tap that stays put
vrefn refnsrc 0 0.5
rrefn refnsrc vrefn 3k
vrefp refpsrc 0 0.53125
rrefp refpsrc vrefp 3k

* input through 200 Ohm, ramps up and down at 2.5 V/us, about the slope of the -1 dBFS
* near-Nyquist tone
vin vinsrc 0 @VIN@
rin vinsrc vin 200

* hold and track windows of at most 83 ns, the first as cal falls
vsample samplesrc 0 @SAMPLE@
rsample samplesrc sample 100
vcal calsrc 0 @CAL@
rcal calsrc cal 100

* every bit low, so conv puts every plate on vrefn in the holds
vlow low 0 0
xcdac top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp low low low low low conv vdd 0 cdac
xsampler vin vcm top bp0 bp1 bp2 bp3 bp4 bp5 sample cal conv vdd 0 sampler

* comparator input gate, about 20 fF
xcmp top 0 cap_cmim w=3.65u l=3.65u

* wires between the blocks, as in the core
xwires top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp 0 urbsar_wires

* one unit capacitor of the array, alone, on a ramp of the same slope
vunit unitsrc 0 dc 0 pwl(0 0 20n 0 460n 1.1)
xunit unitsrc 0 cap_cmim w=@UNIT_W@ l=@UNIT_L@

.tran @STEP@ @STOP@ uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vinsrc) v(vin) v(vcm) v(top) v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bp5) v(conv) v(sample) v(xsampler.topn) v(xsampler.gate) v(unitsrc) vunit#branch
run
wrdata sampler_clocked.dat v(vinsrc) v(vin) v(vcm) v(top) v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bp5) v(conv) v(sample) v(xsampler.topn) v(xsampler.gate) v(unitsrc) i(vunit)
.endc

.end
