# urbsar

urbsar is a 10-bit, 2 MS/s successive-approximation ADC for the I or Q baseband of a low-power
narrowband receiver, built on the sg13_lv devices of IHP SG13G2. It runs from 1.08 to 1.32 V over
-40 to 85 C, takes a 1.0 V reference, a 0.5 V common-mode voltage and a 24 MHz clock from outside,
and converts in twelve clocks, two of them for sampling. The comparator offset is trimmed at every
start-up, so the receiver's DC-offset loop never has to track the converter.

The DAC is a 5+5 resistor-capacitor hybrid. A 32-tap rppd string with a one-hot transmission-gate
tap mux resolves the five MSBs by binary search while the array's bottom plates follow the taps.
A binary cap_cmim array then resolves the five LSBs between the selected tap and the next one.

```
 vin ─[sampler: 6 TG segments]─ bp0..bp5 ─[cdac: 32 cap_cmim units]─ top ─┐
 vcm ─[sampler: top-plate TG]──────────────────────────────────── top     ├─[preamp]─[latch + trim]─ q
 vcm ──────────────────────────────────────────────────────────────────────┘  bias ┘        │
 vrefh ─[rdac: 32 rppd units, two-level tap muxes]─ vrefn, vrefp ─► cdac switches            │
 clk ─► sar_ctrl.sv ◄──────────────────────────────────────────────────────────────────────┘
        sample, cal, sel[31:0] one-hot, b[4:0], trim[6:0], cmp_en ─► analog blocks
        dout[9:0], valid, cal_done ─► outside
```

## Results

The table below holds every row of the specification with its figure at each corner that ran,
met or not. All figures come from simulation of the hand-written SPICE netlists (the schematic):
nothing has been drawn or extracted yet. Rows that are not met, and parts not built yet, stand in
`signoff/pending` with their best figure and the reason; CI prints that list.

RESULTS_TABLE

CI_TIME

## Using it

You need the tools that this machine provides: ngspice 45 with XSPICE and d_cosim, Icarus Verilog,
Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every
figure against the specification. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.
Python 3 with numpy, scipy and pytest runs the measurements and their tests.

| Command | What it does |
|---|---|
| `make sim` | builds the controller for d_cosim and converts a ramp and a sine at tt, printing every code |
| `make check` | builds everything, runs the unit tests and the controller testbench, then `signoff run` on each configuration in `signoff/` |
| `signoff sim signoff/urbsar.toml BENCH --corner tt` | one bench at one corner, while you work |

Reset (rst_n) must stay asserted until 2 us after vdd, vrefh, vcm and the clock are all at their
final values, because the trim search needs the bias and the references settled. After reset
release the controller takes 62 clocks to trim the comparator, then converts continuously. Each
code appears on dout with a one-clock valid pulse at the start of the next conversion.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the parents comparator.spice and urbsar.spice |
| rtl/ | the SAR controller and its d_cosim wrapper |
| benches/ | ngspice testbenches, each printing the figures that the specification's rows judge |
| urbsar/ | Python measurements used by the benches |
| tests/ | unit tests of the measurements, the controller testbench, and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | design review and design notes |
