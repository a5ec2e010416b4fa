* urbsar model: sampler on-resistance and tracking delay
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/urbsar.spice

* supply and references through their source impedances
vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1
vrefhsrc vrefhsrc 0 1.0
rrefh vrefhsrc vrefh 10
rrefl vrefl 0 10
vvcm vcmsrc 0 0.5
rvcm vcmsrc vcm 100

* input through 200 Ohm, swept in dc, then ramped up and down at 2.5 V/us, about the
* slope of the -1 dBFS near-Nyquist tone, 50 mV beyond the range at either end
vin vinsrc 0 dc 0 pwl(0 -0.05 20n -0.05 460n 1.05 900n -0.05)
rin vinsrc vin 200

* tracking: sample high, rdac on tap 16 as while sampling
vsample samplesrc 0 {vdd}
rsample samplesrc sample 100
vcal calsrc 0 0
rcal calsrc cal 100
vsel16 sel16src 0 {vdd}
rsel16 sel16src sel16 100
vlow lowsrc 0 0
rlow lowsrc low 100

xrdac vrefh vrefl low low low low low low low low low low low low low low low low
+ sel16 low low low low low low low low low low low low low low low
+ vrefn vrefp vdd 0 rdac
xcdac top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp low low low low low conv vdd 0 cdac
xsampler vin vcm top bp0 bp1 bp2 bp3 bp4 bp5 sample cal conv vdd 0 sampler

* comparator input gate, about 20 fF
xcmp top 0 cap_cmim w=3.65u l=3.65u

* wires between the blocks, as in the core
xwires top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp 0 urbsar_wires

* 1 uA out of each segment for its on-resistance
ibp0 bp0 0 1u
ibp1 bp1 0 1u
ibp2 bp2 0 1u
ibp3 bp3 0 1u
ibp4 bp4 0 1u
ibp5 bp5 0 1u

* one unit capacitor of the array, alone, on a ramp of the same slope
vunit unitsrc 0 dc 0 pwl(0 0 20n 0 460n 1.1)
xunit unitsrc 0 cap_cmim w=@UNIT_W@ l=@UNIT_L@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* on-resistance of each segment over the input range
dc vin 0 1.0 0.05
wrdata sampler_dc.dat v(vin) v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bp5)

* tracking lag along both ramps, with the sinks off
alter ibp0 dc = 0
alter ibp1 dc = 0
alter ibp2 dc = 0
alter ibp3 dc = 0
alter ibp4 dc = 0
alter ibp5 dc = 0
tran 1n 900n uic
wrdata sampler_ramp.dat vinsrc top bp0 bp1 bp2 bp3 bp4 bp5 unitsrc i(vunit)
.endc

.end
