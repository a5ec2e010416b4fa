* urbsar analog core
* Leaves (sampler, cdac, rdac, bias, preamp, latch) and the comparator parent are
* netlisted beside this file, so it only connects them and carries the estimated loads of
* the wires between them. Block testbenches that stand in for the core use urbsar_wires too.

* Wires between the blocks
* The array's own wiring comes from its extraction. These are the wires from its ports to the
* next cells: the comparator above the array's top-plate exit, the sampler beside the bit
* switches, and the string's taps beside the reference straps.
.subckt urbsar_wires top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp vss
* top plate to the preamp input and the top-plate switch, about 60 um of TopMetal1
cwtop top vss 10f
* bottom plates to the sampler's segments, about 20 um each
cwbp0 bp0 vss 2f
cwbp1 bp1 vss 2f
cwbp2 bp2 vss 2f
cwbp3 bp3 vss 2f
cwbp4 bp4 vss 2f
cwbp5 bp5 vss 2f
* string taps to the reference straps, about 50 um each
cwvrefn vrefn vss 5f
cwvrefp vrefp vss 5f
.ends urbsar_wires

.subckt urbsar vdd vss vin vcm vrefh vrefl clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ b0 b1 b2 b3 b4 trim0 trim1 trim2 trim3 trim4 trim5 trim6 sample cal cmp_en q

* bottom-plate sampler with its phase generator
xsampler vin vcm top bp0 bp1 bp2 bp3 bp4 bp5 sample cal conv vdd vss sampler

* binary array, top plate shared with the comparator input
xcdac top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp b0 b1 b2 b3 b4 conv vdd vss cdac

* resistor string and one-hot tap mux
xrdac vrefh vrefl sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 vrefn vrefp vdd vss rdac

* wires between the blocks
xwires top bp0 bp1 bp2 bp3 bp4 bp5 vrefn vrefp vss urbsar_wires

* comparator against vcm
xcomparator top vcm clk cmp_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 q vdd vss comparator
.ends urbsar
