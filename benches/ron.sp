* urbsar sampler and tap mux on-resistance

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2

* KLU factors the extracted string and mux, which stay in the matrix through the sampler's
* transient
.option klu

.include ../circuits/sampler.spice
.include ../circuits/rdac.spice

* supply and references
vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1
vrefhsrc vrefhsrc 0 1.0
rrefh vrefhsrc vrefh 10
rrefl vrefl 0 10
vvcm vcmsrc 0 0.5
rvcm vcmsrc vcm 100

* sampler, every segment tied to one node: calibration charges the bootstrap capacitor until
* 60 ns, then 21 track windows of 83 ns, each after a 40 ns hold, step vin from 1.0 V down to 0
* in 50 mV steps, the first at once after calibration; a 10 uA sink runs while tracking
vin vinsrc 0 pwl(0 1.0 178n 1.0 178.1n 0.95 301n 0.95 301.1n 0.9 424n 0.9 424.1n 0.85 547n 0.85
+ 547.1n 0.8 670n 0.8 670.1n 0.75 793n 0.75 793.1n 0.7 916n 0.7 916.1n 0.65 1039n 0.65 1039.1n 0.6
+ 1162n 0.6 1162.1n 0.55 1285n 0.55 1285.1n 0.5 1408n 0.5 1408.1n 0.45 1531n 0.45 1531.1n 0.4
+ 1654n 0.4 1654.1n 0.35 1777n 0.35 1777.1n 0.3 1900n 0.3 1900.1n 0.25 2023n 0.25 2023.1n 0.2
+ 2146n 0.2 2146.1n 0.15 2269n 0.15 2269.1n 0.1 2392n 0.1 2392.1n 0.05 2515n 0.05 2515.1n 0.0)
rin vinsrc vin 200
vsample samplesrc 0 pulse(0 {vdd} 60n 0.1n 0.1n 83n 123n)
rsample samplesrc sample 100
vcal calsrc 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
rcal calsrc cal 100
xsampler vin vcm top bp bp bp bp bp bp sample cal conv vdd 0 sampler
itrack bp 0 pulse(0 10u 70n 0.1n 0.1n 73n 123n)
cload conv 0 5f $ cdac conv input

* tap index swept by vtap, select k high when the index is k
vtap index 0 0
rtap index 0 1meg
bsel0 seldrv0 0 v={vdd}*(abs(v(index)-0)<0.5)
rsel0 seldrv0 sel0 100
bsel1 seldrv1 0 v={vdd}*(abs(v(index)-1)<0.5)
rsel1 seldrv1 sel1 100
bsel2 seldrv2 0 v={vdd}*(abs(v(index)-2)<0.5)
rsel2 seldrv2 sel2 100
bsel3 seldrv3 0 v={vdd}*(abs(v(index)-3)<0.5)
rsel3 seldrv3 sel3 100
bsel4 seldrv4 0 v={vdd}*(abs(v(index)-4)<0.5)
rsel4 seldrv4 sel4 100
bsel5 seldrv5 0 v={vdd}*(abs(v(index)-5)<0.5)
rsel5 seldrv5 sel5 100
bsel6 seldrv6 0 v={vdd}*(abs(v(index)-6)<0.5)
rsel6 seldrv6 sel6 100
bsel7 seldrv7 0 v={vdd}*(abs(v(index)-7)<0.5)
rsel7 seldrv7 sel7 100
bsel8 seldrv8 0 v={vdd}*(abs(v(index)-8)<0.5)
rsel8 seldrv8 sel8 100
bsel9 seldrv9 0 v={vdd}*(abs(v(index)-9)<0.5)
rsel9 seldrv9 sel9 100
bsel10 seldrv10 0 v={vdd}*(abs(v(index)-10)<0.5)
rsel10 seldrv10 sel10 100
bsel11 seldrv11 0 v={vdd}*(abs(v(index)-11)<0.5)
rsel11 seldrv11 sel11 100
bsel12 seldrv12 0 v={vdd}*(abs(v(index)-12)<0.5)
rsel12 seldrv12 sel12 100
bsel13 seldrv13 0 v={vdd}*(abs(v(index)-13)<0.5)
rsel13 seldrv13 sel13 100
bsel14 seldrv14 0 v={vdd}*(abs(v(index)-14)<0.5)
rsel14 seldrv14 sel14 100
bsel15 seldrv15 0 v={vdd}*(abs(v(index)-15)<0.5)
rsel15 seldrv15 sel15 100
bsel16 seldrv16 0 v={vdd}*(abs(v(index)-16)<0.5)
rsel16 seldrv16 sel16 100
bsel17 seldrv17 0 v={vdd}*(abs(v(index)-17)<0.5)
rsel17 seldrv17 sel17 100
bsel18 seldrv18 0 v={vdd}*(abs(v(index)-18)<0.5)
rsel18 seldrv18 sel18 100
bsel19 seldrv19 0 v={vdd}*(abs(v(index)-19)<0.5)
rsel19 seldrv19 sel19 100
bsel20 seldrv20 0 v={vdd}*(abs(v(index)-20)<0.5)
rsel20 seldrv20 sel20 100
bsel21 seldrv21 0 v={vdd}*(abs(v(index)-21)<0.5)
rsel21 seldrv21 sel21 100
bsel22 seldrv22 0 v={vdd}*(abs(v(index)-22)<0.5)
rsel22 seldrv22 sel22 100
bsel23 seldrv23 0 v={vdd}*(abs(v(index)-23)<0.5)
rsel23 seldrv23 sel23 100
bsel24 seldrv24 0 v={vdd}*(abs(v(index)-24)<0.5)
rsel24 seldrv24 sel24 100
bsel25 seldrv25 0 v={vdd}*(abs(v(index)-25)<0.5)
rsel25 seldrv25 sel25 100
bsel26 seldrv26 0 v={vdd}*(abs(v(index)-26)<0.5)
rsel26 seldrv26 sel26 100
bsel27 seldrv27 0 v={vdd}*(abs(v(index)-27)<0.5)
rsel27 seldrv27 sel27 100
bsel28 seldrv28 0 v={vdd}*(abs(v(index)-28)<0.5)
rsel28 seldrv28 sel28 100
bsel29 seldrv29 0 v={vdd}*(abs(v(index)-29)<0.5)
rsel29 seldrv29 sel29 100
bsel30 seldrv30 0 v={vdd}*(abs(v(index)-30)<0.5)
rsel30 seldrv30 sel30 100
bsel31 seldrv31 0 v={vdd}*(abs(v(index)-31)<0.5)
rsel31 seldrv31 sel31 100
xrdac vrefh vrefl sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 vrefn vrefp vdd 0 rdac
inmux vrefn 0 1u
ipmux vrefp 0 1u

.control
set num_threads=1

* sampler: parallel of all six segments, read 1 ns before each track window ends
tran 0.1n 2.64u
linearize v(vin) v(bp) v(xsampler.gate)
let sampler_max_ohm = 0
let sampler_min_ohm = 1e9
let sampler_boost_min_v = 10
let k = 0
while k < 21
  let at = (60n + k * 123n + 82n) / 0.1n
  let r = (v(vin)[at] - v(bp)[at]) / 10u
  let drive = v(xsampler.gate)[at] - v(vin)[at]
  let level = v(vin)[at]
  echo "vin $&level: $&r Ohm, gate $&drive V above vin"
  if r > sampler_max_ohm
    let sampler_max_ohm = r
  end
  if r < sampler_min_ohm
    let sampler_min_ohm = r
  end
  if drive < sampler_boost_min_v
    let sampler_boost_min_v = drive
  end
  let k = k + 1
end
print sampler_max_ohm sampler_min_ohm sampler_boost_min_v

* tap mux: tap k to vrefn for k = 0..31 and tap k+1 to vrefp, group switch included
dc vtap 0 31 1
let mux_max_ohm = 0
let k = 0
foreach tap vrefl xrdac.t1 xrdac.t2 xrdac.t3 xrdac.t4 xrdac.t5 xrdac.t6 xrdac.t7 xrdac.t8 xrdac.t9 xrdac.t10 xrdac.t11 xrdac.t12 xrdac.t13 xrdac.t14 xrdac.t15 xrdac.t16 xrdac.t17 xrdac.t18 xrdac.t19 xrdac.t20 xrdac.t21 xrdac.t22 xrdac.t23 xrdac.t24 xrdac.t25 xrdac.t26 xrdac.t27 xrdac.t28 xrdac.t29 xrdac.t30 xrdac.t31 vrefh
  if k < 32
    let rn = (v($tap)[k] - v(vrefn)[k]) / 1u
    echo "tap $&k to vrefn: $&rn Ohm"
    if rn > mux_max_ohm
      let mux_max_ohm = rn
    end
  end
  if k > 0
    let rp = (v($tap)[k-1] - v(vrefp)[k-1]) / 1u
    echo "tap $&k to vrefp: $&rp Ohm"
    if rp > mux_max_ohm
      let mux_max_ohm = rp
    end
  end
  let k = k + 1
end
print mux_max_ohm
.endc

.end
