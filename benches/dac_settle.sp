* urbsar reference and array settling

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param tclk=41.667n
.param edge=100p
.options method=gear reltol=1e-4

* decision instant after a select edge at each corner
.include decision.inc
.csparam decide = {vdd < 1.14 ? decide_ss : vdd > 1.26 ? decide_ff : decide_tt}

.include ../circuits/sampler.spice
.include ../circuits/cdac.spice
.include ../circuits/rdac.spice
.include ../circuits/urbsar.spice

* supply and references through their source impedances
vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1
vrefhsrc vrefhsrc 0 1.0
rrefh vrefhsrc vrefh 10
rrefl vrefl 0 10
vvcm vcmsrc 0 0.5
rvcm vcmsrc vcm 100

* input: 0 V for the first conversion, 1.0 V for the second
vin vinsrc 0 pwl(0 0 '7*tclk+1n' 0 '7*tclk+1.3n' 1.0)
rin vinsrc vin 200

* sampling in clocks 0-1 and 7-8, each followed by five MSB trials
vsample samplesrc 0 pwl(0 0 1n 0 '1n+edge' {vdd}
+ '2*tclk' {vdd} '2*tclk+edge' 0 '7*tclk' 0 '7*tclk+edge' {vdd}
+ '9*tclk' {vdd} '9*tclk+edge' 0)
rsample samplesrc sample 100
vcal calsrc 0 0
rcal calsrc cal 100

* selects: 16, 8, 12, 10, 11 after vin = 0 and 16, 24, 20, 22, 21 after vin = 1.0
vsel16 sel16src 0 pwl(0 {vdd} '3*tclk' {vdd} '3*tclk+edge' 0
+ '7*tclk' 0 '7*tclk+edge' {vdd} '10*tclk' {vdd} '10*tclk+edge' 0)
rsel16 sel16src sel16 100
vsel8 sel8src 0 pwl(0 0 '3*tclk' 0 '3*tclk+edge' {vdd} '4*tclk' {vdd} '4*tclk+edge' 0)
rsel8 sel8src sel8 100
vsel12 sel12src 0 pwl(0 0 '4*tclk' 0 '4*tclk+edge' {vdd} '5*tclk' {vdd} '5*tclk+edge' 0)
rsel12 sel12src sel12 100
vsel10 sel10src 0 pwl(0 0 '5*tclk' 0 '5*tclk+edge' {vdd} '6*tclk' {vdd} '6*tclk+edge' 0)
rsel10 sel10src sel10 100
vsel11 sel11src 0 pwl(0 0 '6*tclk' 0 '6*tclk+edge' {vdd} '7*tclk' {vdd} '7*tclk+edge' 0)
rsel11 sel11src sel11 100
vsel24 sel24src 0 pwl(0 0 '10*tclk' 0 '10*tclk+edge' {vdd} '11*tclk' {vdd} '11*tclk+edge' 0)
rsel24 sel24src sel24 100
vsel20 sel20src 0 pwl(0 0 '11*tclk' 0 '11*tclk+edge' {vdd} '12*tclk' {vdd} '12*tclk+edge' 0)
rsel20 sel20src sel20 100
vsel22 sel22src 0 pwl(0 0 '12*tclk' 0 '12*tclk+edge' {vdd} '13*tclk' {vdd} '13*tclk+edge' 0)
rsel22 sel22src sel22 100
vsel21 sel21src 0 pwl(0 0 '13*tclk' 0 '13*tclk+edge' {vdd} '14*tclk' {vdd})
rsel21 sel21src sel21 100

* selects and bits held low
vlow lowsrc 0 0
rlow lowsrc low 100

xrdac vrefh vrefl low low low low low low low low sel8 low sel10 sel11 sel12 low low low
+ sel16 low low low sel20 sel21 sel22 low sel24 low low low low low low low
+ vrefn vrefp vdd 0 rdac
xcdac top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp low low low low low conv vdd 0 cdac
xsampler vin vcm top bp0 bp1 bp2 bp3 bp4 bp5 sample cal conv vdd 0 sampler

* comparator input gate, about 20 fF
xcmp top 0 cap_cmim w=3.65u l=3.65u

* wires between the blocks, as in the core
xwires top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp 0 urbsar_wires

.control
set num_threads=1
save top vrefn vrefp vin vcm vdd conv xsampler.topn xsampler.botn

* start from zero because the operating point fails at ss_cold, the first sampling phase settles it
tran 20p 584n uic

* sampling phases: top opens, then bottom, then conv
let half = 0.5 * v(vdd)[0]
meas tran t_top when v(xsampler.topn)=$&half fall=1 td=80n
meas tran t_bottom when v(xsampler.botn)=$&half fall=1 td=80n
meas tran t_conv when v(conv)=$&half rise=1 td=80n
let bottom_gap_ns = (t_bottom - t_top) * 1e9
let conv_gap_ns = (t_conv - t_bottom) * 1e9

* array gain from the tap 12 to tap 10 trial, which ends settled
let lsb = 1 / 1024
let tc = 41.667e-9
let ta = 5 * tc - 0.2n
let tb = 6 * tc - 0.2n
meas tran top_ga find v(top) at=$&ta
meas tran top_gb find v(top) at=$&tb
meas tran ref_ga find v(vrefn) at=$&ta
meas tran ref_gb find v(vrefn) at=$&tb
let gain = (top_gb - top_ga) / (ref_gb - ref_ga)

* first trial, bottom plates from the input to tap 16, as a share of the step
* The plates approach tap 16 from the side of the input, so this trial cannot decide
* wrongly: its error is a share of the input's distance from tap 16.
let decide_at = decide
let k = 0
foreach start 2 9
  let tb = $start * tc + decide_at
  let te = ($start + 1) * tc - 0.2n
  meas tran top_b find v(top) at=$&tb
  meas tran top_e find v(top) at=$&te
  let err = abs(top_b - top_e) / gain / lsb
  if k = 0
    let first_low_lsb = err
  else
    let first_high_lsb = err
  end
  let k = k + 1
end
let first_share = max(first_low_lsb, first_high_lsb) * lsb / 0.5

* MSB trials 2 to 5, top plate at the decision instant against its final value
let k = 0
foreach start 3 4 5 6 10 11 12 13
  let tb = $start * tc + decide_at
  let te = ($start + 1) * tc - 0.2n
  meas tran top_b find v(top) at=$&tb
  meas tran top_e find v(top) at=$&te
  let err = abs(top_b - top_e) / gain / lsb
  echo "trial from clock $start: error $&err LSB"
  if k = 0
    let settle_lsb_8 = err
  end
  if k = 1
    let settle_lsb_12 = err
  end
  if k = 2
    let settle_lsb_10 = err
  end
  if k = 3
    let settle_lsb_11 = err
  end
  if k = 4
    let settle_lsb_24 = err
  end
  if k = 5
    let settle_lsb_20 = err
  end
  if k = 6
    let settle_lsb_22 = err
  end
  if k = 7
    let settle_lsb_21 = err
  end
  let k = k + 1
end
let settle_max_lsb = max(max(max(settle_lsb_8, settle_lsb_12), max(settle_lsb_10, settle_lsb_11)), max(max(settle_lsb_24, settle_lsb_20), max(settle_lsb_22, settle_lsb_21)))

* held top plate against the ideal at tap 16, input referred
let tsampled = 2 * tc - 1n
let theld = 3 * tc - 0.2n
meas tran vin_a find v(vin) at=$&tsampled
meas tran vcm_a find v(vcm) at=$&tsampled
meas tran top_h find v(top) at=$&theld
meas tran ref_h find v(vrefn) at=$&theld
let hold_offset_mv = ((top_h - vcm_a) / gain - (ref_h - vin_a)) * 1000

print bottom_gap_ns conv_gap_ns hold_offset_mv gain
print first_low_lsb first_high_lsb first_share
print settle_lsb_8 settle_lsb_12 settle_lsb_10 settle_lsb_11
print settle_lsb_24 settle_lsb_20 settle_lsb_22 settle_lsb_21 settle_max_lsb
.endc

.end
