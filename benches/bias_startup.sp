* urbsar bias start-up into the preamp's tail mirror
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../circuits/bias.spice

.param vdd=1.2

* Two biases, each driving the preamp's tail mirror (xmd and xmt of circuits/preamp.spice), with
* the tail held where the input pair holds it at the 0.5 V common mode. Supply a ramps in 1 us,
* supply b in 100 us, each through 1 Ohm.
vsa vsa 0 pwl(0 0 1u {vdd})
rsa vsa vdda 1
vsb vsb 0 pwl(0 0 100u {vdd})
rsb vsb vddb 1

* Bias on the fast ramp
xbiasa iba vdda 0 bias
xmda iba iba 0 0 sg13_lv_nmos w=5u l=2u
xmta taila iba 0 0 sg13_lv_nmos w=40u l=2u ng=8
vtaila taila 0 0.2

* Bias on the slow ramp
xbiasb ibb vddb 0 bias
xmdb ibb ibb 0 0 sg13_lv_nmos w=5u l=2u
xmtb tailb ibb 0 0 sg13_lv_nmos w=40u l=2u ng=8
vtailb tailb 0 0.2

.control
set num_threads=1
save i(vtaila) i(vtailb) v(iba) v(ibb)
tran 20n 120u
echo "supply ramps done, measuring the tail currents"

* Tail currents, drawn out of each tail source
let ita = -i(vtaila)
let itb = -i(vtailb)
meas tran ifa avg ita from=115u to=120u
meas tran ifb avg itb from=115u to=120u

* A bias that never starts has not settled within the record: its settling time is then
* printed as the whole record after its ramp, a lower bound, so that the row fails.
let offa = 0
let offb = 0
if ifa lt 2e-6
  echo "the bias on the 1 us ramp did not start; its settling time is the whole record after the ramp"
  let offa = 1
end
if ifb lt 2e-6
  echo "the bias on the 100 us ramp did not start; its settling time is the whole record after the ramp"
  let offb = 1
end

* Last sample outside the 5 % band, counted from the end of each ramp
let outa = abs(ita - ifa) gt 0.05*ifa
let outb = abs(itb - ifb) gt 0.05*ifb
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
let tail_ua = ifb*1e6
print settle_fast_us settle_slow_us tail_ua
print settle_us
.endc
.end
