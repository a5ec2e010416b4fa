* urbsar bias
.subckt bias ibias vdd vss
* Junction areas are left at 0, so the kit's MOS wrapper computes as, ad, ps and pd.

* PMOS mirror of the core
* long channel for matched drain voltages
xmp1 vp vp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
* same as xmp1
xmp2 vn vp vdd vdd sg13_lv_pmos w=4u l=1u ng=2

* NMOS core, 1:4 in weak inversion
* unit density equals the preamp pair
xmn1 vn vn vss vss sg13_lv_nmos w=5u l=0.5u
* four repeated units for the 1:4 ratio
xmn2a vp vn vr vss sg13_lv_nmos w=5u l=0.5u
* unit
xmn2b vp vn vr vss sg13_lv_nmos w=5u l=0.5u
* unit
xmn2c vp vn vr vss sg13_lv_nmos w=5u l=0.5u
* unit
xmn2d vp vn vr vss sg13_lv_nmos w=5u l=0.5u
* sets 2.3 uA, rppd like the preamp loads
xr1 vr vss vss rppd w=0.5u l=54u

* Output to the preamp mirror
* same as xmp1, 2.3 uA out
xmpo ibias vp vdd vdd sg13_lv_pmos w=4u l=1u ng=2

* Start-up
* The pull-up is two 10 um channels in series, so it draws only about 0.1 uA once the
* core runs.
* weak pull-up, upper
xms1 sm vss vdd vdd sg13_lv_pmos w=0.15u l=10u
* weak pull-up, lower
xms2 st vss sm vdd sg13_lv_pmos w=0.15u l=10u
* sense, sinks well above the pull-up
xmss st vn vss vss sg13_lv_nmos w=4u l=0.5u
* kick, pulls the PMOS gates down
xmsk vp st vss vss sg13_lv_nmos w=1u l=0.5u
.ends bias
