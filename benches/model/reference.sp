* urbsar model: reference string and vrefn load in the LSB trials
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
vin vinsrc 0 dc 0.6 ac 1
rin vinsrc vin 200

* first LSB trial on tap 20: sampler open, conv high, bit 4 on vrefp
vsample samplesrc 0 0
rsample samplesrc sample 100
vcal calsrc 0 0
rcal calsrc cal 100
vsel20 sel20src 0 {vdd}
rsel20 sel20src sel20 100
vb4 b4src 0 {vdd}
rb4 b4src b4 100
vb3 b3src 0 0
rb3 b3src b3 100
vb2 b2src 0 0
rb2 b2src b2 100
vb1 b1src 0 0
rb1 b1src b1 100
vb0 b0src 0 0
rb0 b0src b0 100
vlow lowsrc 0 0
rlow lowsrc low 100

xrdac vrefh vrefl low low low low low low low low low low low low low low low low
+ low low low low sel20 low low low low low low low low low low low
+ vrefn vrefp vdd 0 rdac
xcdac top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp b0 b1 b2 b3 b4 conv vdd 0 cdac
xsampler vin vcm top bp0 bp1 bp2 bp3 bp4 bp5 sample cal conv vdd 0 sampler

* comparator input gate, about 20 fF
xcmp top 0 cap_cmim w=3.65u l=3.65u

* wires between the blocks, as in the core
xwires top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp 0 urbsar_wires

* ac probe current into vrefn
iprobe 0 vrefn dc 0 ac 1

* The floating top plate has no operating point, so a noiseless 1 GOhm bleed to vcm gives
* it one. Its admittance at 1 MHz is 1e-4 of the array's.
rbleed top vcm 1g noisy=0

* The sampler's compensation line floats by design once conv is high, with only off devices to
* it, so a 1e12 Ohm shunt on every node gives it an operating point at ss_cold.
.option rshunt=1e12

* 1 runs the top plate's noise after the loads, 0 stops after them
.csparam noise_run = @NOISE_RUN@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* string current and tap voltages
op
let string_a = -i(vrefhsrc)
print string_a v(vrefh) v(vrefl) v(vrefn) v(vrefp)
print v(xrdac.t1) v(xrdac.t2) v(xrdac.t3) v(xrdac.t4) v(xrdac.t5) v(xrdac.t6) v(xrdac.t7) v(xrdac.t8)
print v(xrdac.t9) v(xrdac.t10) v(xrdac.t11) v(xrdac.t12) v(xrdac.t13) v(xrdac.t14) v(xrdac.t15) v(xrdac.t16)
print v(xrdac.t17) v(xrdac.t18) v(xrdac.t19) v(xrdac.t20) v(xrdac.t21) v(xrdac.t22) v(xrdac.t23) v(xrdac.t24)
print v(xrdac.t25) v(xrdac.t26) v(xrdac.t27) v(xrdac.t28) v(xrdac.t29) v(xrdac.t30) v(xrdac.t31)

* vrefn admittance at 1 MHz
ac lin 1 1meg 1meg
let admittance = 1 / v(vrefn)
let c_vrefn = imag(admittance) / (2 * pi * 1e6)
let r_vrefn = 1 / real(admittance)
echo "vrefn_load 16 $&c_vrefn $&r_vrefn"

* top-plate noise from the string, the mux and the switches, for the noise model only
if noise_run > 0
  noise v(top) vin dec 20 1k 100g
  setplot previous
  wrdata reference_noise.dat onoise_spectrum
end
.endc

.end
