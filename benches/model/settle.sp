* urbsar model: binding DAC settling steps
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/urbsar.spice

.param tclk=41.667n
.param edge=100p

* decision instant after a select edge at each corner
.include @ROOT@/benches/decision.inc
.param decide = {vdd < 1.14 ? decide_ss : vdd > 1.26 ? decide_ff : decide_tt}
.csparam decide = {decide}
.csparam tclk = {tclk}

* supply and references through their source impedances
vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1
vrefhsrc vrefhsrc 0 1.0
rrefh vrefhsrc vrefh 10
rrefl vrefl 0 10
vvcm vcmsrc 0 0.5
rvcm vcmsrc vcm 100

* input: 0 V for the first conversion, 1.0 V for the second, and 0.5 mV under tap 16 for the
* third, whose first trial starts from where the opening sampler leaves the plates
vin vinsrc 0 pwl(0 0 '5*tclk+1n' 0 '5*tclk+1.3n' 1.0 '10*tclk+1n' 1.0 '10*tclk+1.3n' 0.4995)
rin vinsrc vin 200

* sampling in clocks 0-1, 5-6 and 11-12
vsample samplesrc 0 pwl(0 0 1n 0 '1n+edge' {vdd}
+ '2*tclk' {vdd} '2*tclk+edge' 0 '5*tclk' 0 '5*tclk+edge' {vdd}
+ '7*tclk' {vdd} '7*tclk+edge' 0 '11*tclk' 0 '11*tclk+edge' {vdd}
+ '13*tclk' {vdd} '13*tclk+edge' 0)
rsample samplesrc sample 100
vcal calsrc 0 0
rcal calsrc cal 100

* selects 16, 8, 12 after vin = 0, 16, 24, 20 after vin = 1.0, and 16 after vin = 0.4995
vsel16 sel16src 0 pwl(0 {vdd} '3*tclk' {vdd} '3*tclk+edge' 0
+ '5*tclk' 0 '5*tclk+edge' {vdd} '8*tclk' {vdd} '8*tclk+edge' 0
+ '11*tclk' 0 '11*tclk+edge' {vdd})
rsel16 sel16src sel16 100
vsel8 sel8src 0 pwl(0 0 '3*tclk' 0 '3*tclk+edge' {vdd} '4*tclk' {vdd} '4*tclk+edge' 0)
rsel8 sel8src sel8 100
vsel12 sel12src 0 pwl(0 0 '4*tclk' 0 '4*tclk+edge' {vdd} '5*tclk' {vdd} '5*tclk+edge' 0)
rsel12 sel12src sel12 100
vsel24 sel24src 0 pwl(0 0 '8*tclk' 0 '8*tclk+edge' {vdd} '9*tclk' {vdd} '9*tclk+edge' 0)
rsel24 sel24src sel24 100
vsel20 sel20src 0 pwl(0 0 '9*tclk' 0 '9*tclk+edge' {vdd} '11*tclk' {vdd} '11*tclk+edge' 0)
rsel20 sel20src sel20 100

* first LSB trial at tap 20 in clock 10: bp4 to vrefp
vb4 b4src 0 pwl(0 0 '10*tclk' 0 '10*tclk+edge' {vdd} '11*tclk' {vdd} '11*tclk+edge' 0)
rb4 b4src b4 100

* selects and bits held low
vlow lowsrc 0 0
rlow lowsrc low 100

xrdac vrefh vrefl low low low low low low low low sel8 low low low sel12 low low low
+ sel16 low low low sel20 low low low sel24 low low low low low low low
+ vrefn vrefp vdd 0 rdac
xcdac top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp low low low low b4 conv vdd 0 cdac
xsampler vin vcm top bp0 bp1 bp2 bp3 bp4 bp5 sample cal conv vdd 0 sampler

* comparator input gate, about 20 fF
xcmp top 0 cap_cmim w=3.65u l=3.65u

* wires between the blocks, as in the core
xwires top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp 0 urbsar_wires

* time points at every decision instant and clock end
vmarks marks 0 pwl(0 0
+ '3*tclk+decide' 0 '4*tclk-0.2n' 0 '4*tclk+decide' 0 '5*tclk-0.2n' 0
+ '8*tclk+decide' 0 '9*tclk-0.2n' 0 '9*tclk+decide' 0 '10*tclk-0.2n' 0
+ '10*tclk+decide' 0 '11*tclk-0.2n' 0 '13*tclk+decide' 0 '14*tclk-0.2n' 0 '14*tclk' 0)
rmarks marks 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save top vrefn vrefp vin

* start from zero because the operating point fails at ss_cold, the first sampling phase settles it
tran @STEP@ 583.34n uic
wrdata settle.dat top vrefn vrefp vin
print tclk decide
.endc

.end
