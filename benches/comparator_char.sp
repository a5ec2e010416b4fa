* urbsar comparator characterisation
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../circuits/bias.spice
.include ../circuits/preamp.spice
.include ../circuits/latch.spice
.include ../circuits/comparator.spice

.param vdd=1.2
.options method=gear reltol=1e-4
.param tclk=41.6667n
.param vstart=-15m vstop=15m tramp=2.5u
.param plow=0 phigh=0
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=1

* Supply through 1 Ohm
vsup vdds 0 {vdd}
rsup vdds vdd 1

* Common mode and inputs through 100 Ohm
vcm cm 0 0.5
rinn cm inn 100
* ramp plus an alternating pattern that steps at the rising clock edges
vramp inps1 cm pwl(0 {vstart} {tramp} {vstop})
vpat inps inps1 pulse({plow} {phigh} {tclk} 100p 100p {tclk-100p} {2*tclk})
rinp inps inp 100

* Clock 24 MHz through 50 Ohm, high first, falls at tclk/2
vclk clks 0 pulse(0 {vdd} 0 300p 300p {tclk/2-300p} {tclk})
rclk clks clk 50
ven ens 0 {vdd}
ren ens cmp_en 100

* Trim code through 100 Ohm
vtr0 tr0s 0 {vdd*b0}
rtr0 tr0s trim0 100
vtr1 tr1s 0 {vdd*b1}
rtr1 tr1s trim1 100
vtr2 tr2s 0 {vdd*b2}
rtr2 tr2s trim2 100
vtr3 tr3s 0 {vdd*b3}
rtr3 tr3s trim3 100
vtr4 tr4s 0 {vdd*b4}
rtr4 tr4s trim4 100
vtr5 tr5s 0 {vdd*b5}
rtr5 tr5s trim5 100
vtr6 tr6s 0 {vdd*b6}
rtr6 tr6s trim6 100

xdut inp inn clk cmp_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 q vdd 0 comparator

* Load q with a controller input and its wire
xlq ql q 0 0 sg13_lv_nmos w=0.42u l=0.13u
xlp ql q vdd vdd sg13_lv_pmos w=0.63u l=0.13u
cwq q 0 5f

.control
set num_threads=1
save v(inp) v(inn) v(q) v(clk) i(vsup)
let vsup = @vsup[dc]
let vhalf = vsup/2
let tclk = 41.6667e-9
let t0 = tclk/2 + 0.15e-9
let ok = 1

* Find the trip of each code with one slow ramp: runs 1 and 2 are code 64 coarse and
* fine, then codes 63, 65, 0 and 127. Decision k is taken at the falling edge
* t0 + k*tclk. The trip is read from the ramp source midway between the last 0 and the
* first 1, because v(inp) itself carries the latch's kickback at the edge.
let code = 64
let lo = -15e-3
let hi = 15e-3
let nclk = 60
let trip = 0
let tr64 = 0
let tr63 = 0
let tr65 = 0
let tr0 = 0
let tr127 = 0
foreach run 1 2 3 4 5 6
  if ok gt 0
    if $run = 2
      let lo = tr64 - 0.6e-3
      let hi = tr64 + 0.6e-3
      let nclk = 60
    end
    if $run = 3
      let code = 63
      let lo = tr64 - 2.0e-3
      let hi = tr64 + 0.2e-3
      let nclk = 55
    end
    if $run = 4
      let code = 65
      let lo = tr64 - 0.2e-3
      let hi = tr64 + 2.0e-3
      let nclk = 55
    end
    if $run = 5
      let code = 0
      let lo = tr64 - 40e-3
      let hi = tr64 + 1e-3
      let nclk = 82
    end
    if $run = 6
      let code = 127
      let lo = tr64 - 1e-3
      let hi = tr64 + 40e-3
      let nclk = 82
    end
    let rest = code
    foreach bit 0 1 2 3 4 5 6
      let b = rest - 2*floor(rest/2)
      let rest = floor(rest/2)
      alterparam b$bit = $&b
    end
    let tramp = nclk*tclk
    alterparam vstart = $&lo
    alterparam vstop = $&hi
    alterparam tramp = $&tramp
    alterparam plow = 0
    alterparam phigh = 0
    reset
    let tstop = tramp + 2e-9

    * Retry with half the step when the transient stops early, because the kit's
    * MOS models now and then stop with a timestep too small.
    let tstep = 1e-9
    let tend = 0
    let tries = 0
    while tries lt 3
      if tend lt tstop - 1e-9
        tran $&tstep $&tstop
        let tend = time[length(time) - 1]
        let tstep = tstep/2
      end
      let tries = tries + 1
    end
    if tend lt tstop - 1e-9
      echo "error: transient stopped at $&tend s three times"
      let ok = 0
    end
    echo "code $&code ramp $&lo to $&hi V over $&nclk clocks"

    * q must read 0 after the first decision, then rise once
    let tfirst = t0 + 15e-9
    meas tran qfirst find v(q) at=$&tfirst
    let tq = -1
    meas tran tq when v(q)=$&vhalf rise=1 from=$&tfirst
    if qfirst gt vhalf
      echo "error: q is 1 at the start of the ramp, trip below the window"
      let ok = 0
    end
    if tq lt 0
      echo "error: q never rose, trip above the window"
      let ok = 0
    end
    let k = floor((tq - t0)/tclk)
    let tmid = t0 + (k - 0.5)*tclk
    let trip = lo + (hi - lo)*tmid/tramp
    echo "trip $&trip V"
    if $run = 1
      let tr64 = trip
    end
    if $run = 2
      let tr64 = trip
    end
    if $run = 3
      let tr63 = trip
    end
    if $run = 4
      let tr65 = trip
    end
    if $run = 5
      let tr0 = trip
    end
    if $run = 6
      let tr127 = trip
    end
  end
end

* Decide +-0.1 mV around the trip of code 64, q toggles every clock
let code = 64
let rest = code
foreach bit 0 1 2 3 4 5 6
  let b = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  alterparam b$bit = $&b
end
let plow = tr64 - 0.1e-3
let phigh = tr64 + 0.1e-3
alterparam vstart = 0
alterparam vstop = 0
alterparam plow = $&plow
alterparam phigh = $&phigh
reset
let tstop = 8*tclk
let tstep = 1e-9
let tend = 0
let tries = 0
while tries lt 3
  if tend lt tstop - 1e-9
    tran $&tstep $&tstop
    let tend = time[length(time) - 1]
    let tstep = tstep/2
  end
  let tries = tries + 1
end
if tend lt tstop - 1e-9
  echo "error: transient stopped at $&tend s three times"
  let ok = 0
end
let tdec = 0
let kk = 1
while kk lt 7
  let tf = t0 + kk*tclk
  let td = -1
  if kk - 2*floor(kk/2) gt 0
    meas tran td when v(q)=$&vhalf rise=1 from=$&tf
  else
    meas tran td when v(q)=$&vhalf fall=1 from=$&tf
  end
  if td lt 0
    echo "error: q did not toggle after decision $&kk"
    let ok = 0
  end
  if td - tf gt tdec
    let tdec = td - tf
  end
  let kk = kk + 1
end

* Static current with the latch precharged, then the clocked average
let ts1 = t0 + 5*tclk - 6e-9
let ts2 = t0 + 5*tclk - 1e-9
meas tran istat avg i(vsup) from=$&ts1 to=$&ts2
let ta1 = t0 + tclk - 2e-9
let ta2 = t0 + 7*tclk - 2e-9
meas tran iavg avg i(vsup) from=$&ta1 to=$&ta2

if ok gt 0
  let offset_mv = tr64*1e3
  let trim_step_mv = (tr65 - tr63)*1e3/2
  let trim_lo_mv = (tr0 - tr64)*1e3
  let trim_hi_mv = (tr127 - tr64)*1e3
  let trim_range_mv = trim_hi_mv
  if -trim_lo_mv lt trim_hi_mv
    let trim_range_mv = -trim_lo_mv
  end
  let t_decide_ns = tdec*1e9
  let i_bias_preamp_ua = -istat*1e6
  let i_latch_ua = -(iavg - istat)*1e6
  let p_latch_uw = i_latch_ua*vsup
  print offset_mv trim_step_mv trim_lo_mv trim_hi_mv trim_range_mv t_decide_ns i_bias_preamp_ua i_latch_ua p_latch_uw
else
  echo "error: characterisation failed"
end
.endc
.end
