* urbsar cdac

* Junction areas are left at 0 on every kit MOS so that the kit's wrapper
* computes as, ad, ps and pd from w and ng.

* minimum logic unless sized at the instance
.subckt cdac_inv a y vdd vss wn=0.3u wp=0.6u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends cdac_inv

.subckt cdac_nor3 a b c y vdd vss
* minimum NMOS, wide series PMOS
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
xnc y c vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa m1 a vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xpb m2 b m1 vdd sg13_lv_pmos w=1.8u l=0.13u
xpc y c m2 vdd sg13_lv_pmos w=1.8u l=0.13u
.ends cdac_nor3

* One bit of bottom-plate switching. Each side's NOR waits for the other
* side's NMOS gate to fall, which gives break-before-make.
.subckt cdac_bit b convb bp vrefn vrefp vdd vss wn=0.4u wp=0.5u ng=1 dn=0.3u dp=0.6u
xinb b bb vdd vss cdac_inv
xbuf bb bbuf vdd vss cdac_inv
xpgate convb bb nen praw vdd vss cdac_nor3
xpdrv1 praw penb vdd vss cdac_inv wn={dn} wp={dp}
xpdrv2 penb pen vdd vss cdac_inv wn={dn} wp={dp}
xngate convb bbuf pen nraw vdd vss cdac_nor3
xndrv1 nraw nenb vdd vss cdac_inv wn={dn} wp={dp}
xndrv2 nenb nen vdd vss cdac_inv wn={dn} wp={dp}
* switches scale with the cap weight
* NMOS at 0.3 um conducts mid-rail at ss_cold with half the gate charge of 0.5 um
xsnn bp nen vrefn vss sg13_lv_nmos w={wn} l=0.3u ng={ng}
xsnp bp nenb vrefn vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
xspn bp pen vrefp vss sg13_lv_nmos w={wn} l=0.3u ng={ng}
xspp bp penb vrefp vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends cdac_bit

.subckt cdac top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp b0 b1 b2 b3 b4 conv vdd vss

* conv input buffer
xinconv conv convb vdd vss cdac_inv wn=0.6u wp=1.2u

* bit switches, unit 0.4u/0.5u
* the switches' gate charge loads vrefn, so they are kept small
xbit0 b0 convb bp0 vrefn vrefp vdd vss cdac_bit wn=0.4u wp=0.5u ng=1
xbit1 b1 convb bp1 vrefn vrefp vdd vss cdac_bit wn=0.8u wp=1u ng=2
xbit2 b2 convb bp2 vrefn vrefp vdd vss cdac_bit wn=1.6u wp=2u ng=4
xbit3 b3 convb bp3 vrefn vrefp vdd vss cdac_bit wn=3.2u wp=4u ng=8
xbit4 b4 convb bp4 vrefn vrefp vdd vss cdac_bit wn=6.4u wp=8u ng=16 dn=0.6u dp=1.2u

* dummy unit, on vrefn whenever conv is high
xdumdrv convb dumn vdd vss cdac_inv
xdumn bp5 dumn vrefn vss sg13_lv_nmos w=0.4u l=0.3u $ unit switch
xdump bp5 convb vrefn vdd sg13_lv_pmos w=0.5u l=0.13u $ unit switch

* unit caps, 4 um x 4 um, about 25 fF
xc0 top bp0 cap_cmim w=4u l=4u
xc1a top bp1 cap_cmim w=4u l=4u
xc1b top bp1 cap_cmim w=4u l=4u
xc2a top bp2 cap_cmim w=4u l=4u
xc2b top bp2 cap_cmim w=4u l=4u
xc2c top bp2 cap_cmim w=4u l=4u
xc2d top bp2 cap_cmim w=4u l=4u
xc3a top bp3 cap_cmim w=4u l=4u
xc3b top bp3 cap_cmim w=4u l=4u
xc3c top bp3 cap_cmim w=4u l=4u
xc3d top bp3 cap_cmim w=4u l=4u
xc3e top bp3 cap_cmim w=4u l=4u
xc3f top bp3 cap_cmim w=4u l=4u
xc3g top bp3 cap_cmim w=4u l=4u
xc3h top bp3 cap_cmim w=4u l=4u
xc4a top bp4 cap_cmim w=4u l=4u
xc4b top bp4 cap_cmim w=4u l=4u
xc4c top bp4 cap_cmim w=4u l=4u
xc4d top bp4 cap_cmim w=4u l=4u
xc4e top bp4 cap_cmim w=4u l=4u
xc4f top bp4 cap_cmim w=4u l=4u
xc4g top bp4 cap_cmim w=4u l=4u
xc4h top bp4 cap_cmim w=4u l=4u
xc4i top bp4 cap_cmim w=4u l=4u
xc4j top bp4 cap_cmim w=4u l=4u
xc4k top bp4 cap_cmim w=4u l=4u
xc4l top bp4 cap_cmim w=4u l=4u
xc4m top bp4 cap_cmim w=4u l=4u
xc4n top bp4 cap_cmim w=4u l=4u
xc4o top bp4 cap_cmim w=4u l=4u
xc4p top bp4 cap_cmim w=4u l=4u
xc5 top bp5 cap_cmim w=4u l=4u

.ends cdac
