* pair, extracted by Magic
.subckt pair inp inn outp outn tail vdd vss
X0 outn inp tail vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2u l=0.5u pre_layout=0
X1 tail inp outn vss sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=1.5u w=2u l=0.5u pre_layout=0
X2 outp inn tail vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2u l=0.5u pre_layout=0
X3 tail tail tail vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
X5 outn inp tail vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2u l=0.2u pre_layout=0
X6 vdd outp vss rppd l=19.5u w=0.5u b=0
X7 vss vss cap_cmim l=4u w=4u
Cw0 outp vss 2.5f
Cw1 inp outn 0.4f
.ends pair
