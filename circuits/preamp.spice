* urbsar preamp
.subckt preamp inp inn outp outn ibias vdd vss
* Junction areas are left at 0, so the kit's MOS wrapper computes as, ad, ps and pd.

* Tail mirror, 2.3 uA in, 18 uA out
* mirror input, long for output resistance
xmd ibias ibias vss vss sg13_lv_nmos w=5u l=2u
* eight units, wide for 0.16 V headroom at ss
xmt tail ibias vss vss sg13_lv_nmos w=40u l=2u ng=8

* Input pair
* The pair is NMOS in weak inversion. At 0.5 V common mode a PMOS pair leaves the tail
* under 0.1 V at ss and -40 C, while this one leaves it about 0.16 V.
* 9 uA each at tt, about 21 fF on inp
xma outn inp tail vss sg13_lv_nmos w=20u l=0.5u ng=4
* same as xma
xmb outp inn tail vss sg13_lv_nmos w=20u l=0.5u ng=4

* Loads
* gm*R about 7, tracks the bias resistor. Each load is four 19.5 um units in series, so that
* the two interdigitate in the layout.
xrp1 vdd rp1 vss rppd w=0.5u l=19.5u
xrp2 rp1 rp2 vss rppd w=0.5u l=19.5u
xrp3 rp2 rp3 vss rppd w=0.5u l=19.5u
xrp4 rp3 outp vss rppd w=0.5u l=19.5u
* same as xrp
xrn1 vdd rn1 vss rppd w=0.5u l=19.5u
xrn2 rn1 rn2 vss rppd w=0.5u l=19.5u
xrn3 rn2 rn3 vss rppd w=0.5u l=19.5u
xrn4 rn3 outn vss rppd w=0.5u l=19.5u

* Band limit, about 10 fF across the outputs: the differential pole falls from about 200 to
* 105 MHz at ss_cold, and the noise that the latch samples with it (design notes)
xcband outp outn cap_cmim w=2.4u l=2.4u
.ends preamp
