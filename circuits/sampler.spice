* urbsar sampler

* Junction areas are left at 0 on every kit MOS so that the kit's wrapper
* computes as, ad, ps and pd from w and ng.

* minimum logic unless sized at the instance
.subckt sampler_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l}
xp y a vdd vdd sg13_lv_pmos w={wp} l={l}
.ends sampler_inv

.subckt sampler_nor2 a b y vdd vss
* minimum NMOS, wide series PMOS
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpb y b mid vdd sg13_lv_pmos w=1.2u l=0.13u
.ends sampler_nor2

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
* sets the gap between top and bottom opening, 0.5 ns at ff_hot
xdelay1 sampleb d1 vdd vss sampler_inv wn=0.3u wp=0.6u l=1u
xdelay2 d1 d2 vdd vss sampler_inv wn=0.3u wp=0.6u l=1u

* bottom enable, held off while cal is high
xboten d2 calbuf boten vdd vss sampler_nor2
xbotpre boten botp vdd vss sampler_inv wn=1u wp=2u
xbotdrv botp botn vdd vss sampler_inv wn=3u wp=6u

* conv rises once the bottom NMOS gates are low, and stays high during cal
xconvgate samplebuf calb botn convraw vdd vss sampler_aoi21
xconvbuf1 convraw convb vdd vss sampler_inv
xconvbuf2 convb conv vdd vss sampler_inv wn=0.5u wp=1u

* top-plate switch to vcm
* The 0.4 um channel has a lower threshold than 0.2 um, so the tracking current moves its
* resistance less: 3.07 and 2.77 kOhm at +-10 mV against 3.73 and 3.15 kOhm for 4u/0.2u at
* ss_cold, for 1.0 nA of leakage at ff_hot against 0.68 nA. 3 um gives a lower resistance than
* the 4/0.2 um switch it replaced, with less charge on the top plate (-1.78 against -1.91 mV).
xtopn top topn vcm vss sg13_lv_nmos w=3u l=0.4u ng=2
xtopp top topp vcm vdd sg13_lv_pmos w=1u l=0.2u

* well of the bottom PMOS switches: on vin while tracking, so that the PMOS has no body
* effect at mid-rail, on vdd while holding, so that no bottom plate forward-biases it
* pulls the well to vin, from inside the same well, driven by botp like the switches; below
* about 0.5 V of vin it stops at its threshold, which leaves the switches' junctions reverse
* biased while the NMOS side conducts; minimum length, and 2 um for an estimated few kOhm
* into cwell's 50 fF, a fraction of a nanosecond
xwelltrack well botp vin well sg13_lv_pmos w=2u l=0.13u
* pulls the well to vdd, in a vdd well so that its drain never forward-biases, driven by botn;
* botn follows botp through xbotdrv, so at the end of tracking xwelltrack opens first, and at
* its start both conduct for that inverter's delay, a short draw from vdd into vin at the start
* of an 83 ns track
xwellhold well botn vdd vdd sg13_lv_pmos w=2u l=0.13u
* the well's junction to the substrate, estimated at 0.1 fF/um2 over about 100 um2 and
* 0.5 fF/um over 80 um of edge
cwell well vss 50f

* bottom segments, unit 1.5u/1.5u, weighted like the caps
* bottom plate on the shared drain finger, PMOS bodies on the switched well
xbn0 bp0 botn vin vss sg13_lv_nmos w=1.5u l=0.5u ng=2
xbp0 bp0 botp vin well sg13_lv_pmos w=1.5u l=0.2u ng=2
xbn1 bp1 botn vin vss sg13_lv_nmos w=3u l=0.5u ng=4
xbp1 bp1 botp vin well sg13_lv_pmos w=3u l=0.2u ng=4
xbn2 bp2 botn vin vss sg13_lv_nmos w=6u l=0.5u ng=8
xbp2 bp2 botp vin well sg13_lv_pmos w=6u l=0.2u ng=8
xbn3 bp3 botn vin vss sg13_lv_nmos w=12u l=0.5u ng=16
xbp3 bp3 botp vin well sg13_lv_pmos w=12u l=0.2u ng=16
xbn4 bp4 botn vin vss sg13_lv_nmos w=24u l=0.5u ng=32
xbp4 bp4 botp vin well sg13_lv_pmos w=24u l=0.2u ng=32
xbn5 bp5 botn vin vss sg13_lv_nmos w=1.5u l=0.5u ng=2
xbp5 bp5 botp vin well sg13_lv_pmos w=1.5u l=0.2u ng=2

* vin rail to the segments, about 150 um
cwvin vin vss 15f

.ends sampler
