* urbsar reference and array settling

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param tclk=41.667n
.param edge=200p
.options method=gear reltol=1e-4

.include ../circuits/sampler.spice
.include ../circuits/cdac.spice
.include ../circuits/rdac.spice

* supply and references through their source impedances
vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1
vrefhsrc vrefhsrc 0 1.0
rrefh vrefhsrc vrefh 10
rrefl vrefl 0 10
vvcm vcmsrc 0 0.5
rvcm vcmsrc vcm 100

* input: 0.7 V for the first conversion, 0.35 V for the second
vin vinsrc 0 pwl(0 0.7 '5*tclk+1n' 0.7 '5*tclk+1.3n' 0.35)
rin vinsrc vin 200

* controller outputs: sampling in clocks 0-1 and 5-6
vsample samplesrc 0 pwl(0 0 1n 0 '1n+edge' {vdd}
+ '2*tclk' {vdd} '2*tclk+edge' 0 '5*tclk' 0 '5*tclk+edge' {vdd}
+ '7*tclk' {vdd} '7*tclk+edge' 0)
rsample samplesrc sample 100
vcal calsrc 0 0
rcal calsrc cal 100

* selects: 16, 24, 20 in the first conversion, 16, 8, 12 in the second
vsel16 sel16src 0 pwl(0 {vdd} '3*tclk' {vdd} '3*tclk+edge' 0
+ '5*tclk' 0 '5*tclk+edge' {vdd} '8*tclk' {vdd} '8*tclk+edge' 0)
rsel16 sel16src sel16 100
vsel24 sel24src 0 pwl(0 0 '3*tclk' 0 '3*tclk+edge' {vdd} '4*tclk' {vdd} '4*tclk+edge' 0)
rsel24 sel24src sel24 100
vsel20 sel20src 0 pwl(0 0 '4*tclk' 0 '4*tclk+edge' {vdd} '5*tclk' {vdd} '5*tclk+edge' 0)
rsel20 sel20src sel20 100
vsel8 sel8src 0 pwl(0 0 '8*tclk' 0 '8*tclk+edge' {vdd} '9*tclk' {vdd} '9*tclk+edge' 0)
rsel8 sel8src sel8 100
vsel12 sel12src 0 pwl(0 0 '9*tclk' 0 '9*tclk+edge' {vdd} '10*tclk' {vdd})
rsel12 sel12src sel12 100

* selects and bits held low
vlow lowsrc 0 0
rlow lowsrc low 100

xrdac vrefh vrefl low low low low low low low low sel8 low low low sel12 low low low
+ sel16 low low low sel20 low low low sel24 low low low low low low low
+ vrefn vrefp vdd 0 rdac
xcdac top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp low low low low low conv vdd 0 cdac
xsampler vin vcm top bp0 bp1 bp2 bp3 bp4 bp5 sample cal conv vdd 0 sampler

* comparator input gate, about 20 fF
xcmp top 0 cap_cmim w=3.65u l=3.65u

.control
set num_threads=1
save top vrefn vrefp vin vcm vdd conv xsampler.topn xsampler.botn

* start from zero because the operating point fails at ss_cold, the first sampling phase settles it
tran 20p 417n uic

* sampling phases: top opens, then bottom, then conv
let half = 0.5 * v(vdd)[0]
meas tran t_top when v(xsampler.topn)=$&half fall=1 td=80n
meas tran t_bottom when v(xsampler.botn)=$&half fall=1 td=80n
meas tran t_conv when v(conv)=$&half rise=1 td=80n
let bottom_gap_ns = (t_bottom - t_top) * 1e9
let conv_gap_ns = (t_conv - t_bottom) * 1e9

* settling of the top plate 16 ns after each select step
let lsb = 1 / 1024
let tc = 41.667e-9
let k = 0
foreach step 24 20 8 12
  if k = 0
    let ts = 3 * tc
  end
  if k = 1
    let ts = 4 * tc
  end
  if k = 2
    let ts = 8 * tc
  end
  if k = 3
    let ts = 9 * tc
  end
  let ta = ts - 0.2n
  let tb = ts + 16n
  let te = ts + tc - 0.2n
  meas tran top_a find v(top) at=$&ta
  meas tran top_b find v(top) at=$&tb
  meas tran top_e find v(top) at=$&te
  meas tran ref_a find v(vrefn) at=$&ta
  meas tran ref_e find v(vrefn) at=$&te
  let gain = (top_e - top_a) / (ref_e - ref_a)
  let err = abs(top_b - top_e) / gain / lsb
  echo "step to tap $step: array gain $&gain, error $&err LSB"
  if k = 0
    let settle_lsb_24 = err
  end
  if k = 1
    let settle_lsb_20 = err
  end
  if k = 2
    let settle_lsb_8 = err
  end
  if k = 3
    let settle_lsb_12 = err
  end
  let k = k + 1
end
let settle_max_lsb = max(max(settle_lsb_24, settle_lsb_20), max(settle_lsb_8, settle_lsb_12))

* held top plate against the ideal at tap 16, input referred
meas tran vin_a find v(vin) at=83n
meas tran vcm_a find v(vcm) at=83n
meas tran top_h find v(top) at=124.8n
meas tran ref_h find v(vrefn) at=124.8n
let hold_offset_mv = ((top_h - vcm_a) / gain - (ref_h - vin_a)) * 1000

print bottom_gap_ns conv_gap_ns hold_offset_mv
print settle_lsb_24 settle_lsb_20 settle_lsb_8 settle_lsb_12 settle_max_lsb
.endc

.end
