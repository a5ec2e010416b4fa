urbsar datasheet
================

urbsar is a 10-bit, 2 MS/s successive-approximation ADC for the I or Q baseband of a low-power
narrowband receiver, on the sg13_lv devices of IHP SG13G2. It runs from 1.08 to 1.32 V over -40
to 85 C. The 1.0 V reference, the 0.5 V common-mode voltage and a 24 MHz clock come from outside.
A conversion takes twelve clocks, two of them for sampling. The comparator's offset is trimmed at
every start-up, so a receiver's DC-offset loop never has to track the converter.

Inside, a 32-tap rppd string with a one-hot transmission-gate tap mux resolves the five MSBs by
binary search while the array's bottom plates follow the taps, and a binary cap_cmim array
resolves the five LSBs between the chosen tap and the next one. A bootstrapped bottom-plate
sampler, a preamplifier and a StrongARM latch with a binary-weighted trim array, fed by a
constant-gm bias, complete the analog core; a SystemVerilog controller (rtl/sar_ctrl.sv) runs the
search and the start-up trim.

Every figure below names its source: *model* (the error and noise model, urbsar/model.py, fed by
block simulations at the same corner), *schematic* (transistor simulation of the hand-written
netlists, with the wires between the blocks estimated) or *extracted* (the netlists extracted from
the drawn rdac, cdac, preamp, latch and bias, which every converter bench uses; the sampler is
still simulated from its schematic). The figures come from one CI run, named above each table.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Type
     - Use
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V core supply and ground, for the analog core and the controller
   * - vin
     - analog in
     - input, 0 to 1.0 V (vrefl to vrefh); the source sees the sampler's boosted switches (under
       60 Ohm) and 0.8 pF during the two sampling clocks, and the benches drive it through 200 Ohm
   * - vcm
     - analog in
     - 0.5 V common-mode voltage: the top plate's level while sampling and the comparator's
       reference
   * - vrefh, vrefl
     - analog in
     - 1.0 V and 0 V reference, across the 15 kOhm string (about 66 uA)
   * - clk
     - digital in
     - 24 MHz clock, 50 % duty; the DAC changes on the rising edge and the latch decides while
       clk is low
   * - rst_n
     - digital in
     - active-low reset, synchronised inside; see the start-up sequence
   * - dout[9:0]
     - digital out
     - the code, 32 k + m, where k is the tap and m the capacitor bits
   * - valid
     - digital out
     - one clock high when a new code stands on dout
   * - cal_done
     - digital out
     - high once the start-up trim has ended

The controller and the core also share sel[31:0] (one-hot tap select), b[4:0] (capacitor bits),
trim[6:0], sample, cal, cmp_en and q; they are internal to the IP.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V (tt corner at 1.2 V)
   * - Temperature
     - -40 to 85 C
   * - Reference vrefh - vrefl
     - 1.0 V, with a source impedance of 10 Ohm or less at each end (as in the benches)
   * - Common mode vcm
     - 0.5 V, through 100 Ohm or less
   * - Clock
     - 24 MHz, edges of 300 ps in the benches
   * - Input source
     - 200 Ohm in the benches; a -1 dBFS near-Nyquist tone is the SNDR condition

Start-up: reset and calibration
-------------------------------

Hold rst_n low until 2 us after vdd, vrefh, vcm and the clock are all at their final values: the
trim search needs the bias and the references settled. After rst_n rises, two flip-flops
synchronise it; the controller then holds the rdac on tap 16 and every bottom plate on vrefn
(cal high) and searches the 7-bit trim code, MSB first, from the centre code 64. Each trim bit
takes eight clocks: one with the top-plate switch closed (sample high), then seven strobes on the
floating top plate with a majority vote, so the trim cancels the comparator's offset together with
the charge that the opening top-plate switch leaves. cal_done rises 62 clocks after the release
(2 + 4 + 7 x 8), and conversions follow at once.

::

    vdd/vrefh/vcm/clk  __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    rst_n              ______________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                         |<--- >= 2 us --->|
    cal                ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________
    cal_done           ____________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                                               |<------ 62 clocks ------>|
    valid              ______________________________________________________________/‾\___

Conversion and output timing
----------------------------

A conversion is twelve clocks (500 ns at 24 MHz, so 2 MS/s). sample is high for clocks 0 and 1:
the bottom plates track vin and the top plate sits on vcm. The input is held when sample falls
at the rising edge that starts clock 2: the top-plate switch opens first and the bottom switches
about 1.6 ns later. The bootstrap capacitor recharges whenever the switches are open, in reset
and calibration too, so the first conversion after cal_done is sampled through boosted switches. Clocks 2 to 6 resolve the five tap bits, clocks 7 to 11 the five capacitor bits.
In each, the DAC moves at the rising edge, settles for half a clock and the latch decides while
clk is low. The last decision is captured at the rising edge that starts the next conversion's
clock 0, the code goes to dout at the edge after it, and valid is high for that conversion's
clock 1, so a receiver reads dout at valid's falling edge. The latency from the sampling instant
to valid is 11 clocks (458 ns at 24 MHz).

::

    clk      _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_
    clock     0   1   2   3   4   5   6   7   8   9  10  11   0   1
    sample   ‾‾‾‾‾‾‾‾\_____________________________________________/‾‾‾‾‾‾‾‾
    bits             [ tap bits 4..0    ][ capacitor bits 4..0 ]
    valid    _____________________________________________________/‾‾‾\____
    dout     ======= previous code ===================================X code n

The ideal transfer is code = floor(1024 vin / 1.0 V), clipped to 0 to 1023.

Performance
-----------

The figures that an integrator looks for first, each with its source:

.. summary table: generated by scripts/datasheet_summary.py; do not edit by hand

Figures of the signoff run inside .ci/run on a clean clone of commit 628c222, 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Quantity
     - Figure
     - Source
   * - Resolution
     - 10 bits
     - design
   * - Sample rate
     - 2 MS/s (12 clocks of 24 MHz)
     - design
   * - SNDR, -1 dBFS near-Nyquist tone, median draw
     - 58.86 dB at ff_hot (worst corner), 59.06 dB at tt
     - model, 200 mismatch draws, comparator noise estimated from .noise
   * - ENOB, referred to full scale
     - 9.65 bits at ff_hot, 9.68 bits at tt
     - model, 200 mismatch draws, comparator noise estimated from .noise
   * - SFDR of the median draw's spectrum
     - 73.47 dB at ff_hot, 77.01 dB at tt
     - model, 200 mismatch draws, comparator noise estimated from .noise
   * - THD of the median draw's spectrum (harmonics 2 to 5)
     - -69.38 dB at ff_hot, -72.32 dB at tt
     - model, 200 mismatch draws, comparator noise estimated from .noise
   * - DNL, met by 95 % of the draws
     - 0.188 LSB at ss_cold (largest), 0.0938 LSB at tt
     - model, 200 mismatch draws, comparator noise estimated from .noise
   * - INL, met by 95 % of the draws
     - 0.733 LSB at ss_cold (largest), 0.709 LSB at tt
     - model, 200 mismatch draws, comparator noise estimated from .noise
   * - Offset error (straight line through the eight static codes)
     - -1.22 LSB at tt
     - transistors, levels bench, extracted core
   * - Gain error over full scale (the same line)
     - +1.45 LSB at tt
     - transistors, levels bench, extracted core
   * - Input capacitance while sampling (the array's bottom plates)
     - 0.865 pF
     - block run of the model at ss_cold
   * - Source impedance for a full-scale step within 0.25 LSB in the 83 ns window
     - up to 11.5 kOhm (with the sampler's 59 Ohm at ss_cold)
     - model's sampled capacitance and the ron row, schematic sampler
   * - Latency, sampling instant to valid
     - 458.3 ns (11.0 clocks)
     - transistors, levels bench at tt
   * - Power at 1.2 V, 27 C, 2 MS/s
     - 167.1 uW: analog 44.0, reference 66.4, controller 56.6, clock input 0.04
     - transistors, power bench, extracted core and kit-cell controller
   * - Walden figure of merit, P / (2^ENOB fs)
     - 102 fJ a conversion step at tt
     - power bench and model
   * - Area of the drawn cells
     - rdac 14368 um2, cdac 6693 um2, preamp 1428 um2, latch 4007 um2, bias 1052 um2, 27549 um2 in all; the sampler is not drawn yet
     - extracted layouts (LVS)

.. end of summary table

Every row of the specification and of the project's own configuration, at each corner:

.. performance table: generated by scripts/datasheet_table.py; do not edit by hand

Figures of the signoff run inside .ci/run on a clean clone of commit 628c222, 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 24

   * - Row
     - Limit
     - Figure at each corner
     - Source
   * - levels: Eight static inputs at 2 MS/s after calibration, worst code error against the ideal transfer
     - at most 3 LSB
     - tt: 1 LSB; ss_cold: 1 LSB; ff_hot: 1 LSB
     - transistors: extracted rdac, cdac, preamp, latch and bias, schematic bootstrapped sampler
   * - calibration: Clock cycles from reset release to the end of the offset calibration
     - at most 80 cycles
     - tt: 62 cycles; ss_cold: 62 cycles; ff_hot: 62 cycles
     - transistors: extracted rdac, cdac, preamp, latch and bias, schematic bootstrapped sampler
   * - convert: Ramp and slow sine at 2 MS/s, worst code error against the ideal transfer
     - at most 1 LSB
     - tt: 1 LSB
     - transistors: extracted rdac, cdac, preamp, latch and bias, schematic bootstrapped sampler
   * - power: Total power at 2 MS/s including the reference current
     - at most 200 uW
     - tt: 167.1 uW
     - transistors: extracted rdac, cdac, preamp, latch and bias, schematic bootstrapped sampler
   * - offset: Share of mismatch samples whose input-referred comparator offset after the start-up trim is at most 2 mV
     - at least 0.95
     - ss_cold temp=-40, mean of 40 samples: 1; ss_cold temp=85, mean of 40 samples: 1
     - transistors: extracted preamp, latch and bias, schematic sampler, array units with the extracted cdac's top-plate wiring
   * - offset_1mv (stretch): Share of mismatch samples whose input-referred comparator offset after the start-up trim is at most 1 mV
     - at least 0.95
     - ss_cold temp=-40, mean of 40 samples: 1; ss_cold temp=85, mean of 40 samples: 1
     - transistors: extracted preamp, latch and bias, schematic sampler, array units with the extracted cdac's top-plate wiring
   * - offset_untrimmed (stretch): Input-referred offset before trim, sigma of the mismatch samples
     - no limit
     - ss_cold temp=-40, sigma of 40 samples: 2.329; ss_cold temp=85, sigma of 40 samples: 2.377
     - transistors: extracted preamp, latch and bias, schematic sampler, array units with the extracted cdac's top-plate wiring
   * - startup: Time from the end of a fast or a slow supply ramp until the bias current stays within 5 % of its final value
     - at most 2 us
     - tt: 0 us; ss_cold: 0 us; ff_hot: 0 us
     - transistors: extracted bias, preamp and latch
   * - ron_sampler (stretch): Largest on-resistance of the whole sampler over 0 to 1.0 V
     - no limit
     - ss_cold: 58.55 Ohm
     - transistors: schematic sampler, boosted
   * - ron_mux (stretch): Largest on-resistance of one tap-mux path over 0 to 1.0 V
     - no limit
     - ss_cold: 5036 Ohm
     - transistors: extracted rdac
   * - dnl: Largest DNL met by 95 % of 200 mismatch draws
     - at most 0.6 LSB
     - tt: 0.0938 LSB; ss_cold: 0.1875 LSB; ff_hot: 0.0625 LSB
     - model, from block runs (extracted rdac, cdac, preamp, latch and bias, schematic bootstrapped sampler)
   * - inl: Largest INL met by 95 % of 200 mismatch draws
     - at most 1.5 LSB
     - tt: 0.7088 LSB; ss_cold: 0.733 LSB; ff_hot: 0.7059 LSB
     - model, from block runs (extracted rdac, cdac, preamp, latch and bias, schematic bootstrapped sampler)
   * - linearity: Share of 200 mismatch draws with DNL within 0.6 LSB and INL within 1.5 LSB
     - at least 0.95
     - tt: 1; ss_cold: 1; ff_hot: 1
     - model, from block runs (extracted rdac, cdac, preamp, latch and bias, schematic bootstrapped sampler)
   * - sndr: SNDR for a near-Nyquist tone at -1 dBFS, median of 200 mismatch draws
     - at least 57 dB
     - tt: 59.06 dB; ss_cold: 59.03 dB; ff_hot: 58.86 dB
     - model, from block runs (extracted rdac, cdac, preamp, latch and bias, schematic bootstrapped sampler)
   * - sndr_59 (stretch): SNDR for a near-Nyquist tone at -1 dBFS, median of 200 mismatch draws, stretch
     - at least 59 dB
     - tt: 59.06 dB; ss_cold: 59.03 dB; ff_hot: 58.86 dB
     - model, from block runs (extracted rdac, cdac, preamp, latch and bias, schematic bootstrapped sampler)
   * - agreement: Largest difference between the model's codes and the transistors' for the eight static inputs
     - at most 1 LSB
     - tt: 1 LSB; ss_cold: 0 LSB; ff_hot: 1 LSB
     - model against transistors (levels bench)
   * - rtl_bench: Failed checks of the self-checking controller bench
     - at most 0
     - tt: 0
     - RTL in Icarus
   * - rtl_reset: Controller outputs still unknown after reset in Icarus
     - at most 0
     - tt: 0
     - RTL in Icarus
   * - setup_slack: Worst setup slack of the routed controller at the slow and fast corners
     - at least 0 ns
     - tt: 0.2225 ns
     - routed controller, OpenSTA
   * - hold_slack: Worst hold slack of the routed controller at the slow and fast corners
     - at least 0 ns
     - tt: 0.0894 ns
     - routed controller, OpenSTA
   * - route: Violations left by the router on the controller
     - at most 0
     - tt: 0
     - routed controller
   * - msb_settling: Worst top-plate error of the binding MSB trials (0.25 V and 0.125 V into taps 8, 12, 20 and 24, and the first trial into tap 16 from an input 0.5 mV under it) at the comparator's decision instant
     - at most 0.25 LSB
     - tt: 0.04128 LSB; ss_cold: 0.08562 LSB; ff_hot: 0.04525 LSB
     - block run of the model (extracted cdac and rdac, schematic sampler)
   * - power_budget: Total power at 1.2 V, 27 C and 2 MS/s, the project's budget
     - at most 180 uW
     - tt: 167.1 uW
     - transistors: extracted rdac, cdac, preamp, latch and bias, schematic bootstrapped sampler
   * - sndr_58: SNDR for a near-Nyquist tone at -1 dBFS, median of 200 mismatch draws, the project's 1 dB margin
     - at least 58 dB
     - tt: 59.06 dB; ss_cold: 59.03 dB; ff_hot: 58.86 dB
     - model, from block runs (extracted rdac, cdac, preamp, latch and bias, schematic bootstrapped sampler)

.. end of performance table

Curves
------

The curves are drawn by scripts/datasheet_plots.py (``make datasheet-plots``) from the same CI
run's folders.

The model's DNL and INL of its draw with the largest INL, at the corner with the lowest SNDR:

.. image:: datasheet_linearity.png

The model's spectrum of the draw with the median SNDR at that corner: a 976.1 kHz tone (bin 1999
of 4096, coherent, no window) at -1 dBFS, with the sampler's measured tracking delay and
slope-borne error, kT/C, the reference node's noise and the comparator's noise estimated from
.noise:

.. image:: datasheet_spectrum.png

The comparator's trip point against the trim code at each corner, from the model's trim runs
(codes 0, 64, 72 and 127; the trim is close to linear, so the step is read between 64 and 72):

.. image:: datasheet_trim.png

The offset bench's 40 mismatch samples at -40 C and at 85 C (ss_cold, 1.08 V), before and after
the start-up trim:

.. image:: datasheet_offset.png

The power bench's split at tt, over one conversion. The reference power is almost all the
string's static current (Vref^2 / R_total): 65.81 uW from the power bench against 65.90 uW from
the DAC power model (urbsar/dacpower.py). The model puts the array's switching at 0.0026 uW. The
bench reads the switching as the window's mean less the static current of the sampling phase,
and that difference of two large figures does not resolve it: -0.088 uW over the one conversion
of this run, -0.042 and -0.072 uW in the CI runs of commits 7b9b850 and 683dfc6, 0.080 and
0.083 uW over two conversions in the CI runs of commits 8695e0e and f3638dd. Both figures are
printed by the power bench:

.. image:: datasheet_power.png


Open items
----------

Every binding row, and every row of the project's own, is met at every corner in that run. The
stretch rows (SNDR of 59 dB, offset within 1 mV) are printed beside the binding ones. The offset
stretch is met. The SNDR stretch is met at tt and ss_cold and missed at ff_hot (58.86 dB), which
signoff/pending, the list that CI prints, keeps with three recorded attempts: 59 dB at every
corner needs the preamp's tail current raised by half as well, for about 10 uW. The blocks'
shortest benches ran at four crossings of the ranges (``make crossings``, outside CI) on commit
f3638dd, with the transmission-gate sampler and the schematic bias, and every one held there
(design notes). They have not been run again with the bootstrapped sampler and the drawn bias.

The resistor string and tap mux, the array, the comparator's preamp and latch and the bias are
drawn and extracted, and each signs off on its own (signoff/rdac.toml, cdac.toml,
comparator.toml and bias.toml). The array adds 30 to 35 fF on vrefn against its 25 fF budget,
which three recorded layouts could not bring lower; signoff/pending lists it as out of reach, and
the converter's msb_settling row, which the 15 kOhm string holds, shows what it costs. The
bootstrapped sampler is not drawn yet: signoff/sampler.toml judges its schematic, and its rows
that need the layout stay open until it is drawn. The sampler and the controller's cells in the
converter benches are simulated from their netlists, with the wires between the blocks
estimated.

Layout
------

The drawn cells, from their layout scripts (``make layout-png``): the array with its dummy ring
and its bit switches below it,

.. image:: cdac_layout.png

the preamp (left) and the latch (right),

.. image:: comparator_layout.png

the bias,

.. image:: bias_layout.png

and the resistor string with its tap mux.

.. image:: rdac_layout.png
