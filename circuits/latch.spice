* urbsar latch

.subckt latch_inv a y vdd vss wn=0.3u wp=0.6u
* minimum logic unless widened
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
* twice the NMOS
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends latch_inv

.subckt latch_nand a b y vdd vss
* series pair, doubled
xna y a mid vss sg13_lv_nmos w=0.6u l=0.13u
* series pair, doubled
xnb mid b vss vss sg13_lv_nmos w=0.6u l=0.13u
* minimum pull-up
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* minimum pull-up
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends latch_nand

.subckt latch_nor a b y vdd vss
* minimum pull-down
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
* minimum pull-down
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
* series pair, doubled
xpa mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
* series pair, doubled
xpb y b mid vdd sg13_lv_pmos w=1.2u l=0.13u
.ends latch_nor

.subckt latch inp inn clk cmp_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 q vdd vss
* Junction areas are left at 0, so the kit's MOS wrapper computes as, ad, ps and pd.

* Gate the strobe, eval = !clk & cmp_en
xiclk clk clkb vdd vss latch_inv
xien cmp_en enb vdd vss latch_inv
xien2 enb en vdd vss latch_inv
xnand clkb en evalb vdd vss latch_nand
* drives the tail and four resets
xnev eval evalb vss vss sg13_lv_nmos w=0.6u l=0.13u
* drives the tail and four resets
xpev eval evalb vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* StrongARM core
* tail
xmt tail eval vss vss sg13_lv_nmos w=2u l=0.13u
* input pair, area for offset
xmia da inp tail vss sg13_lv_nmos w=2u l=0.2u
* same as xmia
xmib db inn tail vss sg13_lv_nmos w=2u l=0.2u
* cross-coupled NMOS
xmna xa xb da vss sg13_lv_nmos w=1u l=0.13u
* same as xmna
xmnb xb xa db vss sg13_lv_nmos w=1u l=0.13u
* cross-coupled PMOS
xmpa xa xb vdd vdd sg13_lv_pmos w=1u l=0.13u
* same as xmpa
xmpb xb xa vdd vdd sg13_lv_pmos w=1u l=0.13u

* Precharge to vdd while eval is low
* small precharge
xmrda da eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* small precharge
xmrdb db eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* small precharge
xmrxa xa eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* small precharge
xmrxb xb eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* Trim inputs, tb low and t high for a set bit
* Each driver grows with its weight. A weak driver lets its varactor's source and drain
* follow the integrating node, which shrinks the weight and breaks monotonicity at the MSB.
xit0 trim0 tb0 vdd vss latch_inv
xib0 tb0 t0 vdd vss latch_inv
xit1 trim1 tb1 vdd vss latch_inv
xib1 tb1 t1 vdd vss latch_inv
xit2 trim2 tb2 vdd vss latch_inv
xib2 tb2 t2 vdd vss latch_inv
xit3 trim3 tb3 vdd vss latch_inv wn=0.6u wp=1.2u
xib3 tb3 t3 vdd vss latch_inv wn=0.6u wp=1.2u
xit4 trim4 tb4 vdd vss latch_inv wn=1.2u wp=2.4u
xib4 tb4 t4 vdd vss latch_inv wn=1.2u wp=2.4u
xit5 trim5 tb5 vdd vss latch_inv wn=2.4u wp=4.8u
xib5 tb5 t5 vdd vss latch_inv wn=2.4u wp=4.8u
xit6 trim6 tb6 vdd vss latch_inv wn=4.8u wp=9.6u
xib6 tb6 t6 vdd vss latch_inv wn=4.8u wp=9.6u

* Trim varactors on the integrating nodes
* A varactor is on (inverted) when its source and drain sit at vss. A set bit loads da,
* which slows the inp side, so a larger code needs a larger v(inp) - v(inn) for q = 1.
* A unit finger is 0.15 um by 0.5 um. The longer channel raises the on-state gate capacitance
* against the overlap, fringe and wiring that load da and db in both states, which at
* l = 0.19u left the extracted latch about half of the required trim range.
* weight 1, 1 unit fingers
xva0 tb0 da tb0 vss sg13_lv_nmos w=0.15u l=0.5u ng=1
* weight 2, 2 unit fingers
xva1 tb1 da tb1 vss sg13_lv_nmos w=0.30u l=0.5u ng=2
* weight 4, 4 unit fingers
xva2 tb2 da tb2 vss sg13_lv_nmos w=0.60u l=0.5u ng=4
* weight 8, 8 unit fingers
xva3 tb3 da tb3 vss sg13_lv_nmos w=1.20u l=0.5u ng=8
* weight 16, 16 unit fingers
xva4 tb4 da tb4 vss sg13_lv_nmos w=2.40u l=0.5u ng=16
* weight 32, 32 unit fingers
xva5 tb5 da tb5 vss sg13_lv_nmos w=4.80u l=0.5u ng=32
* weight 64, 64 unit fingers
xva6 tb6 da tb6 vss sg13_lv_nmos w=9.60u l=0.5u ng=64
* weight 1, complement side
xvb0 t0 db t0 vss sg13_lv_nmos w=0.15u l=0.5u ng=1
* weight 2, complement side
xvb1 t1 db t1 vss sg13_lv_nmos w=0.30u l=0.5u ng=2
* weight 4, complement side
xvb2 t2 db t2 vss sg13_lv_nmos w=0.60u l=0.5u ng=4
* weight 8, complement side
xvb3 t3 db t3 vss sg13_lv_nmos w=1.20u l=0.5u ng=8
* weight 16, complement side
xvb4 t4 db t4 vss sg13_lv_nmos w=2.40u l=0.5u ng=16
* weight 32, complement side
xvb5 t5 db t5 vss sg13_lv_nmos w=4.80u l=0.5u ng=32
* weight 64, complement side
xvb6 t6 db t6 vss sg13_lv_nmos w=9.60u l=0.5u ng=64

* Buffer the outputs, so that both see the same load whatever the SR state.
* A NAND latch straight on xa and xb gave the previous decision a Miller load, and the
* trip then moved by more than 0.1 mV with that decision.
xoa xa ya vdd vss latch_inv
xob xb yb vdd vss latch_inv

* SR latch holds q through the precharge
xsr1 yb qbar qint vdd vss latch_nor
xsr2 ya qint qbar vdd vss latch_nor
xiq qbar q vdd vss latch_inv
.ends latch
