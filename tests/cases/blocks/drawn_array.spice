* A drawn array as extraction writes it: dummy units with both plates on vss
.subckt cdac top bp0 bp1 vrefn vrefp conv vdd vss
X0 vss vss cap_cmim l=4u w=4u
X1 top bp1 cap_cmim l=4u w=4u
X2 top bp0 cap_cmim l=4u w=4u
X3 vss vss cap_cmim l=4u w=4u
X4 top bp1 cap_cmim l=4u w=4u
Cw0 top vss 7f
.ends cdac
