* urbsar model: the array's bit weights
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/urbsar.spice

* The cdac's break-before-make gates hold two stable states, which stops an operating
* point at ss_cold, so the deck starts from rest and reads the top plate's steps in a
* transient: each bit moves from vrefn to vrefp in turn, then both buses move together.
.param tbit = 100n
.param dbus = 10m

* supply ramp and the two reference buses, 0.25 V apart
vsupply vddsrc 0 pwl(0 0 20n {vdd})
rsupply vddsrc vdd 1
vvcm vcmsrc 0 0.5
rvcm vcmsrc vcm 100
vrefn vrefn 0 pwl(0 0.5 {7 * tbit} 0.5 {7 * tbit + 100p} {0.5 + dbus})
vrefp vrefp 0 pwl(0 0.75 {7 * tbit} 0.75 {7 * tbit + 100p} {0.75 + dbus})
vin vin 0 0.5

* top plate on vcm until 140 ns, then open with conv high, as in the LSB trials; vin and
* vrefn are equal, so the top plate keeps only what its switch leaves on it. cal holds the
* bottom segments open until 60 ns while the bootstrap capacitor charges, so that the plates
* track vin through boosted switches from there on, as after a conversion's hold.
vsample sample 0 pwl(0 {vdd} 140n {vdd} 140.1n 0)
vcal cal 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
xsampler vin vcm top bp0 bp1 bp2 bp3 bp4 bp5 sample cal conv vdd 0 sampler
xcdac top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp b0 b1 b2 b3 b4 conv vdd 0 cdac

* comparator input gate, about 20 fF
xcmp top 0 cap_cmim w=3.65u l=3.65u

* wires between the blocks, as in the core
xwires top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp 0 urbsar_wires

* bit j on vrefp from (j + 2) tbit to (j + 2.5) tbit
vb0 b0 0 pwl(0 0 {2 * tbit} 0 {2 * tbit + 100p} {vdd} {2.5 * tbit} {vdd} {2.5 * tbit + 100p} 0)
vb1 b1 0 pwl(0 0 {3 * tbit} 0 {3 * tbit + 100p} {vdd} {3.5 * tbit} {vdd} {3.5 * tbit + 100p} 0)
vb2 b2 0 pwl(0 0 {4 * tbit} 0 {4 * tbit + 100p} {vdd} {4.5 * tbit} {vdd} {4.5 * tbit + 100p} 0)
vb3 b3 0 pwl(0 0 {5 * tbit} 0 {5 * tbit + 100p} {vdd} {5.5 * tbit} {vdd} {5.5 * tbit + 100p} 0)
vb4 b4 0 pwl(0 0 {6 * tbit} 0 {6 * tbit + 100p} {vdd} {6.5 * tbit} {vdd} {6.5 * tbit + 100p} 0)

* a 1 ns largest step: the weights read the settled top plate, and agree with 0.1 ns to six digits
.tran 1n {7.5 * tbit} uic

.control
set num_threads=1
run
* charge that the opening top-plate switch leaves on the top plate, before any bit moves
meas tran vopen find v(top) at=190e-9
meas tran vheld find v(vcm) at=190e-9
let injection = vopen - vheld
echo "top_injection $&injection"
* the top plate's step over the 0.25 V between the buses, and over the buses' own step
let tb = 100e-9
foreach bit 0 1 2 3 4
  let before = (($bit + 2) * tb) - 2e-9
  let after = (($bit + 2.5) * tb) - 2e-9
  meas tran vlow find v(top) at=$&before
  meas tran vhigh find v(top) at=$&after
  let weight = (vhigh - vlow) / 0.25
  echo "bit_weight $bit $&weight"
end
meas tran vlow find v(top) at=698e-9
meas tran vhigh find v(top) at=748e-9
let weight = (vhigh - vlow) / 10e-3
echo "bit_weight 5 $&weight"
.endc

.end
