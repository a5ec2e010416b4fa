* urbsar sampler

* Junction areas are left at 0 on every kit MOS so that the kit's wrapper
* computes as, ad, ps and pd from w and ng.

* minimum logic unless sized at the instance
.subckt sampler_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l}
xp y a vdd vdd sg13_lv_pmos w={wp} l={l}
.ends sampler_inv

* y = not((a and b) or c)
.subckt sampler_aoi21 a b c y vdd vss
* stacks doubled against the single devices
xna y a mid vss sg13_lv_nmos w=0.6u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=0.6u l=0.13u
xnc y c vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa up a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpb up b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpc y c up vdd sg13_lv_pmos w=1.2u l=0.13u
.ends sampler_aoi21

.subckt sampler_nor2 a b y vdd vss
* minimum NMOS, wide series PMOS
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpb y b mid vdd sg13_lv_pmos w=1.2u l=0.13u
.ends sampler_nor2

.subckt sampler vin vcm top bp0 bp1 bp2 bp3 bp4 bp5 sample cal conv vdd vss

* input buffers
xinsample sample sampleb vdd vss sampler_inv
xincal cal calb vdd vss sampler_inv
xcalbuf calb calbuf vdd vss sampler_inv
xsamplebuf sampleb samplebuf vdd vss sampler_inv

* top-plate switch drivers
xtopdrvn sampleb topn vdd vss sampler_inv wn=0.5u wp=1u
xtopdrvp topn topp vdd vss sampler_inv

* delay chain, long channels
* sets the gap between top and bottom opening, at least 0.5 ns; 1.6 to 1.7 ns over the corners
xdelay1 sampleb d1 vdd vss sampler_inv wn=0.3u wp=0.6u l=1u
xdelay2 d1 d2 vdd vss sampler_inv wn=0.3u wp=0.6u l=1u
* about 15 fF of gate on d1: sampleb's edge reaches d1 through xdelay1's long gate, which took
* d1 0.31 V above vdd and 0.26 V below vss at ff_hot (1.63 V on xdelay2's gate)
xd1load vss d1 vss vss sg13_lv_nmos w=1u l=1u

* booster enable, held off while cal is high, so the capacitor charges through reset and
* calibration and the first track after cal_done is boosted
xtracken d2 calbuf trackraw vdd vss sampler_nor2
xholddrv trackraw hold vdd vss sampler_inv wn=1u wp=2u
xtrackdrv hold track vdd vss sampler_inv wn=1u wp=2u

* top-plate switch to vcm
* The 0.4 um channel has a lower threshold than 0.2 um, so the tracking current moves its
* resistance less: 3.07 and 2.77 kOhm at +-10 mV against 3.73 and 3.15 kOhm for 4u/0.2u at
* ss_cold, for 1.0 nA of leakage at ff_hot against 0.68 nA. 3 um gives a lower resistance than
* the 4/0.2 um switch it replaced, with less charge on the top plate (-1.78 against -1.91 mV).
xtopn top topn vcm vss sg13_lv_nmos w=3u l=0.4u ng=2
xtopp top topp vcm vdd sg13_lv_pmos w=1u l=0.2u

* bootstrap capacitor, ctop on the MIM's top electrode and cbot on its Metal5 plate
* 26 um square, 1.02 pF, about ten times the gate line's load that follows vin; the line
* reaches 0.90 to 0.93 vdd above vin at tt
xboost ctop cbot cap_cmim w=26u l=26u
* the Metal5 plate's 676 um2 to the substrate, about 0.03 fF/um2; on cbot, which vin drives,
* so it does not lower the boost
cboostsub cbot vss 20f

* recharge to vdd whenever the gate line is low; its n-well on ctop, which never falls below vdd
* 2 um recharges the 1 pF in a few nanoseconds, well within a hold of ten clocks; a wider
* device would only add junction to ctop, which lowers the boost
xcharge ctop gate vdd ctop sg13_lv_pmos w=2u l=0.13u
* cbot to vss in hold, sized like xcharge for the same recharge
xground cbot hold vss vss sg13_lv_nmos w=2u l=0.13u
* cbot to vin while boosted, driven by the gate line, so its gate-source voltage is the boost
* 4 um, twice xground: it carries cbot's charge at the start of every 83 ns track, when the
* gate line must rise before the segments can follow vin
xinput cbot gate vin vss sg13_lv_nmos w=4u l=0.13u

* ctop onto the gate line through a PMOS in a ctop well; its gate x sits on vdd in hold and
* follows cbot while tracking, so that no oxide sees more than vdd
* 4 um like xinput, because it charges the gate line and the segments' 32 um of gate from ctop
xpass gate x ctop ctop sg13_lv_pmos w=4u l=0.13u
* x carries only xpass's gate, so xrelease, xkick and xfollow stay near minimum
xrelease x trackraw vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* pulls x onto cbot at the start of a track, while cbot is still at 0
xkick x trackraw cbot vss sg13_lv_nmos w=0.5u l=0.13u
* keeps x on cbot above vdd - vth, where xkick stops
xfollow x gate cbot vss sg13_lv_nmos w=0.5u l=0.13u

* gate line to vss in hold and calibration, through a device with its gate on vdd that keeps
* the boosted line's swing off xdischarge; gateprot sits on vdd while tracking, so that
* xprotect sees vin from drain to source there and not vin + vth
* xprotect four times xdischarge, so that gateprot falls little while the line discharges
* xdischarge at 0.5u/0.5u lets the line fall over about 1 ns, so that most of the channel charge
* leaves through vin and not onto the floating plates (43 mV left at vin = 0 against 80 mV)
xprotect gate vdd gateprot vss sg13_lv_nmos w=4u l=0.13u
xdischarge gateprot hold vss vss sg13_lv_nmos w=0.5u l=0.5u
xprotlift gateprot hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* conv interlock: a copy of the gate line clamped at vdd - vth, so that no logic gate sees
* the boosted line; conv waits for the line to fall below the NOR's low threshold
xsense gate vdd gatecopy vss sg13_lv_nmos w=0.3u l=0.13u
xsenselift gatecopy hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xoffn gateoff gatecopy vss vss sg13_lv_nmos w=0.6u l=0.13u
xofftn gateoff track vss vss sg13_lv_nmos w=0.3u l=0.13u
xoffp gateoffmid gatecopy vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xofftp gateoff track gateoffmid vdd sg13_lv_pmos w=0.3u l=0.13u
xoffinv gateoff gateon vdd vss sampler_inv

* conv rises once the gate line is low, and stays high during cal
* two long-channel inverters hold conv back about 0.3 ns, until the compensation line is up
xgatedly1 gateon gateondly1 vdd vss sampler_inv l=0.5u
xgatedly2 gateondly1 gateondly vdd vss sampler_inv l=0.5u
xconvgate samplebuf calb gateondly convraw vdd vss sampler_aoi21
xconvbuf1 convraw convb vdd vss sampler_inv
xconvbuf2 convb conv vdd vss sampler_inv wn=0.5u wp=1u

* bottom segments, unit 1u/0.13u in two fingers, weighted like the caps
* The short channel leaks about 1.5 nA a unit at ff_hot with one side at 0 V, against 17.5 nA
* for the transmission gate's 1.5u/0.5u NMOS, and boosted the 32 units give 33 to 57 Ohm over
* 0 to 1.0 V at ss_cold, a delay span of about 23 ps with the array.
* bottom plate on the shared drain finger, body on vss
xbn0 bp0 gate vin vss sg13_lv_nmos w=1u l=0.13u ng=2
xbn1 bp1 gate vin vss sg13_lv_nmos w=2u l=0.13u ng=4
xbn2 bp2 gate vin vss sg13_lv_nmos w=4u l=0.13u ng=8
xbn3 bp3 gate vin vss sg13_lv_nmos w=8u l=0.13u ng=16
xbn4 bp4 gate vin vss sg13_lv_nmos w=16u l=0.13u ng=32
xbn5 bp5 gate vin vss sg13_lv_nmos w=1u l=0.13u ng=2

* feedthrough compensation
* The falling gate line pushes the floating plates down by about 40 mV + 220 mV x vin at tt
* (60 to 300 mV). A line that rises from 0 to vin as the segments open lifts them back through
* 38 fF of MIM spread over bp1 to bp4 (the plates share the top plate, so bp0 and bp5, below
* the MIM's 1.14 um minimum, need none of their own), and 6 fF from gateoff, which rises by vdd
* at the same time and stays up, takes the rest. The line floats once conv has closed the
* cdac's switches, so that its MIM does not load vrefn in the MSB trials.
xliftgate gateon convdly liften vdd vss sampler_nor2
xliftinv liften liftenb vdd vss sampler_inv
xconvdly1 conv convdlyb vdd vss sampler_inv
xconvdly2 convdlyb convdly vdd vss sampler_inv
* the line drives 38 fF of MIM within the gate line's 1 ns fall; a transmission gate passes vin
* over the whole range, its PMOS twice the NMOS for equal strength
xliftn lift liften vin vss sg13_lv_nmos w=2u l=0.13u
xliftp lift liftenb vin vdd sg13_lv_pmos w=4u l=0.13u
* holds the line at vss while the segments track, half xliftn, since it only has to hold
xliftgnd lift gateon vss vss sg13_lv_nmos w=1u l=0.13u
* Metal5 plate on the driven side, each plate's MIM in proportion to its segment's gate overlap
xcomp4 bp4 lift cap_cmim w=3.48u l=3.48u
xcomp3 bp3 lift cap_cmim w=2.44u l=2.44u
xcomp2 bp2 lift cap_cmim w=1.72u l=1.72u
xcomp1 bp1 lift cap_cmim w=1.19u l=1.19u
xconst bp4 gateoff cap_cmim w=1.95u l=1.95u

* vin rail to the segments, about 150 um
cwvin vin vss 15f
* gate line along the segments, about 80 um
cwgate gate vss 8f

.ends sampler
