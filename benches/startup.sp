* urbsar comparator start-up
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../circuits/bias.spice
.include ../circuits/preamp.spice
.include ../circuits/latch.spice
.include ../circuits/comparator.spice

.param vdd=1.2

* Two comparators, each wired as in the comparator cell, with an ammeter in the bias
* line. Supply a ramps in 1 us, supply b in 100 us, each through 1 Ohm.
vsa vsa 0 pwl(0 0 1u {vdd})
rsa vsa vdda 1
vsb vsb 0 pwl(0 0 100u {vdd})
rsb vsb vddb 1

* Inputs at the common mode through 100 Ohm
vcm cm 0 0.5
rinpa cm inpa 100
rinna cm inna 100
rinpb cm inpb 100
rinnb cm innb 100

* Controller outputs held low during reset
rclka clka 0 50
rena ena 0 100
rclkb clkb 0 50
renb enb 0 100
rtrim tr 0 100

* Comparator on the fast ramp
xbiasa iba vdda 0 bias
vmeasa iba ibpa 0
xprea inpa inna outpa outna ibpa vdda 0 preamp
xlatcha outpa outna clka ena tr tr tr tr tr tr tr qa vdda 0 latch
xwiresa iba outpa outna 0 comparator_wires
cwqa qa 0 5f

* Comparator on the slow ramp
xbiasb ibb vddb 0 bias
vmeasb ibb ibpb 0
xpreb inpb innb outpb outnb ibpb vddb 0 preamp
xlatchb outpb outnb clkb enb tr tr tr tr tr tr tr qb vddb 0 latch
xwiresb ibb outpb outnb 0 comparator_wires
cwqb qb 0 5f

.control
set num_threads=1
save i(vmeasa) i(vmeasb) v(vdda) v(vddb)
tran 20n 120u
echo "supply ramps done, measuring the bias line"

* Final current
meas tran ifa avg i(vmeasa) from=115u to=120u
meas tran ifb avg i(vmeasb) from=115u to=120u
* A bias that never starts has not settled within the record: its settling time is then
* printed as the whole record after its ramp, a lower bound, so that the row fails.
let offa = 0
let offb = 0
if ifa lt 0.5e-6
  echo "the bias on the 1 us ramp did not start; its settling time is the whole record after the ramp"
  let offa = 1
end
if ifb lt 0.5e-6
  echo "the bias on the 100 us ramp did not start; its settling time is the whole record after the ramp"
  let offb = 1
end
* Last sample outside the 5 % band, counted from the end of each ramp
let outa = abs(i(vmeasa) - ifa) gt 0.05*ifa
let outb = abs(i(vmeasb) - ifb) gt 0.05*ifb
let lasta = vecmax(time*outa)
let lastb = vecmax(time*outb)
echo "last sample outside the band: $&lasta s (1 us ramp), $&lastb s (100 us ramp)"
let settle_fast_us = (lasta - 1e-6)*1e6
let settle_slow_us = (lastb - 100e-6)*1e6
if settle_fast_us lt 0
  let settle_fast_us = 0
end
if settle_slow_us lt 0
  let settle_slow_us = 0
end
if offa gt 0
  let settle_fast_us = (120e-6 - 1e-6)*1e6
end
if offb gt 0
  let settle_slow_us = (120e-6 - 100e-6)*1e6
end
let settle_us = settle_fast_us
if settle_slow_us gt settle_us
  let settle_us = settle_slow_us
end
let ibias_ua = ifb*1e6
print settle_fast_us settle_slow_us ibias_ua
print settle_us
.endc
.end
