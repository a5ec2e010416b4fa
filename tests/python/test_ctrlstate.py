"""Tests of the controller state taken from an Icarus replay"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from urbsar.ctrlstate import (STORAGE, Dump, StateError, initial_conditions, input_events, read_state_map, replay,
                              unheld_conditions, write_events)

ROOT = Path(__file__).resolve().parents[2]
PERIOD_PS = 41667

DUMP = """$timescale 1ps $end
$scope module ctrl_replay $end
$var reg 1 ! clk $end
$scope module dut $end
$var reg 6 " cal_count [5:0] $end
$var wire 1 # decision $end
$var parameter 7 $ TRIM_CENTRE [6:0] $end
$scope module \\cal_gate.gate_cell $end
$var wire 1 % Q $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
$dumpall
b1000000 $
$end
#0
$dumpvars
0!
bx "
x#
0%
$end
#1000
b100 "
0#
#5000
b1011 "
1#
1%
"""


@pytest.fixture
def dump(tmp_path):
    path = tmp_path / "run.vcd"
    path.write_text(DUMP)
    return Dump(path)


def test_dump_reads_bits_of_vectors_and_scalars(dump):
    assert dump.bit("cal_count[2]", 1000) == 1
    assert dump.bit("cal_count[0]", 4999) == 0
    assert dump.bit("cal_count[0]", 5000) == 1
    assert dump.bit("cal_count[3]", 6000) == 1
    assert dump.bit("cal_count[5]", 6000) == 0
    assert dump.bit("decision", 5000) == 1
    assert dump.bit("cal_gate.gate_cell.Q", 5000) == 1
    assert list(dump.trace("cal_count[1]", [1000, 5000])) == [False, True]


def test_dump_lists_bits_without_parameters_or_the_testbench(dump):
    names = dump.bits()
    assert "cal_count[5]" in names and "decision" in names and "cal_gate.gate_cell.Q" in names
    assert not any(name.startswith(("TRIM_CENTRE", "clk")) for name in names)


def test_dump_refuses_unknown_values_and_names(dump):
    with pytest.raises(StateError, match="unknown"):
        dump.bit("cal_count[0]", 500)
    with pytest.raises(StateError, match="no signal"):
        dump.bit("phase[0]", 1000)
    with pytest.raises(StateError, match="outside"):
        dump.bit("cal_count[6]", 1000)


def test_missing_or_garbled_dump_fails(tmp_path):
    with pytest.raises(StateError, match="no such dump"):
        Dump(tmp_path / "none.vcd")
    garbled = tmp_path / "garbled.vcd"
    garbled.write_text(DUMP.replace("b1011 \"", "?1011 \""))
    with pytest.raises(StateError, match="cannot read"):
        Dump(garbled)
    empty = tmp_path / "empty.vcd"
    empty.write_text(DUMP.split("$enddefinitions")[0] + "$enddefinitions $end\n")
    with pytest.raises(StateError, match="no values"):
        Dump(empty)


def test_input_events_follow_each_crossing():
    time = np.linspace(0, 100e-9, 100001)
    clock = np.where((time % 40e-9) < 20e-9, 1.2, 0.0)
    reset = np.where(time > 30e-9, 1.2, 0.0)
    decision = np.where(time > 70e-9, 1.2, 0.0)
    rows = input_events(time, clock, reset, decision, 0.6)
    assert rows[0] == (0, 1, 0, 0)
    assert [row[0] for row in rows[1:]] == pytest.approx([20000, 30000, 40000, 60000, 70000, 80000], abs=2)
    assert rows[2][1:] == (0, 1, 0)
    assert rows[-1][1:] == (1, 1, 1)


def test_state_map_reads_and_refuses_garbled_lines(tmp_path):
    path = tmp_path / "state"
    path.write_text("# header\nx_720_ sg13g2_dfrbpq_1 trim_code[6] inverted\nxcal_gate_gate_cell sg13g2_lgcp_1 cal_gate.enable_latched same\n")
    assert read_state_map(path) == [("x_720_", "sg13g2_dfrbpq_1", "trim_code[6]", True),
                                    ("xcal_gate_gate_cell", "sg13g2_lgcp_1", "cal_gate.enable_latched", False)]
    path.write_text("x_720_ sg13g2_dfrbpq_1 trim_code[6] flipped\n")
    with pytest.raises(StateError, match="expected"):
        read_state_map(path)
    path.write_text("x_720_ sg13g2_dlhq_1 trim_code[6] same\n")
    with pytest.raises(StateError, match="expected"):
        read_state_map(path)
    path.write_text("# nothing\n")
    with pytest.raises(StateError, match="no storage"):
        read_state_map(path)
    with pytest.raises(StateError, match="missing"):
        read_state_map(tmp_path / "none")


def test_initial_conditions_set_both_loops_with_their_sense(dump):
    rows = [("x_1_", "sg13g2_dfrbpq_1", "cal_count[2]", False), ("x_2_", "sg13g2_dfrbpq_1", "cal_count[2]", True),
            ("xgate", "sg13g2_lgcp_1", "decision", False)]
    lines = initial_conditions(rows, dump, 1000, 1.2, "xcontroller")
    assert ".ic v(xcontroller.x_1_.net5)=1.2" in lines and ".ic v(xcontroller.x_1_.net2)=0" in lines
    assert ".ic v(xcontroller.x_1_.net4)=1.2" in lines and ".ic v(xcontroller.x_1_.net6)=0" in lines
    assert ".ic v(xcontroller.x_2_.net5)=0" in lines and ".ic v(xcontroller.x_2_.net2)=1.2" in lines
    assert ".ic v(xcontroller.xgate.int_GATE)=0" in lines and ".ic v(xcontroller.xgate.net1)=1.2" in lines
    assert len(lines) == 10


def test_storage_nodes_exist_in_the_kit_cells():
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = library.read_text()
    for cell, nodes in STORAGE.items():
        body = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", text).group(0)
        for node in nodes:
            assert re.search(rf"\s{node}\s", body), f"{cell} has no node {node}"


LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
xcontroller.x_1_.net5                      1.2
xcontroller.x_1_.net2                  2.1e-07
xcontroller.xgate.int_gate              0.6
vsupply#branch                    -8.60182e-08

No. of Data Rows : 882
"""


def test_unheld_conditions_are_named():
    conditions = [".ic v(xcontroller.x_1_.net5)=1.2", ".ic v(xcontroller.x_1_.net2)=0", ".ic v(xcontroller.xgate.int_GATE)=1.2"]
    assert unheld_conditions(LOG, conditions[:2], 0.1) == []
    unheld = unheld_conditions(LOG, conditions, 0.1)
    assert len(unheld) == 1 and "int_gate is 0.6" in unheld[0]
    assert "missing" in unheld_conditions(LOG, [".ic v(xcontroller.x_9_.net5)=0"], 0.1)[0]


def test_unheld_conditions_need_the_table():
    with pytest.raises(StateError, match="no initial transient solution"):
        unheld_conditions("Transient op started\n", [".ic v(a)=0"], 0.1)
    with pytest.raises(StateError, match="cannot read"):
        unheld_conditions(LOG.replace("0.6", "high"), [".ic v(vdd)=1.2"], 0.1)


def compile_replay(tmp_path):
    target = tmp_path / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "ctrl_replay", "-o", str(target), str(ROOT / "benches/ctrl_replay.sv"),
                    str(ROOT / "rtl/sar_ctrl.sv")], check=True)
    return target


def test_replay_counts_calibration_clocks(tmp_path):
    # reset released mid-cycle, then three clocks through the synchroniser and two counted
    rows = [(0, 0, 0, 0)]
    for clock in range(6):
        edge = 1000 + clock * PERIOD_PS
        rows += [(edge, 1, int(clock > 0), 0), (edge + PERIOD_PS // 2, 0, 1, 0)]
    write_events(tmp_path / "run.events", rows)
    dump = replay(compile_replay(tmp_path), "run.events", "run.vcd", tmp_path)
    count = sum(dump.bit(f"cal_count[{i}]", rows[-1][0]) << i for i in range(6))
    assert dump.bit("reset_n", rows[-1][0]) == 1
    assert count == 4 + 3
    assert dump.bit("sample", rows[-1][0]) == 1 and dump.bit("cal", rows[-1][0]) == 1


def test_replay_refuses_a_garbled_events_file(tmp_path):
    (tmp_path / "run.events").write_text("0 0 0 0\n1000 1 0 zero\n")
    with pytest.raises(StateError, match="garbled"):
        replay(compile_replay(tmp_path), "run.events", "run.vcd", tmp_path)
    with pytest.raises(StateError, match="missing"):
        replay(tmp_path / "none.vvp", "run.events", "run.vcd", tmp_path)


def state_map_script():
    import importlib.util

    specification = importlib.util.spec_from_file_location("ctrl_state_map", ROOT / "scripts" / "ctrl_state_map.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


NETLIST = """module sar_ctrl (clk, q);
  sg13g2_dfrbpq_1 _720_ (
    .CLK(trim_clock),
    .D(_019_),
    .Q(_013_),
    .RESET_B(reset_n)
  );
  sg13g2_nand2_1 _300_ (.A(a), .B(b), .Y(y));
  sg13g2_lgcp_1 \\cal_gate.gate_cell  (
    .CLK(clk),
    .GATE(cal_enable),
    .GCLK(cal_clock)
  );
  sg13g2_dfrbpq_1 _721_ (.CLK(hold_clock), .D(b[1]), .Q(\\code_hold[0] ), .RESET_B(reset_n));
endmodule
"""


def test_state_map_lists_the_storage_cells():
    cells = state_map_script().storage_cells(NETLIST)
    assert cells == [("_720_", "sg13g2_dfrbpq_1", "_013_"), ("cal_gate.gate_cell", "sg13g2_lgcp_1", None),
                     ("_721_", "sg13g2_dfrbpq_1", "code_hold[0]")]


def test_state_map_refuses_unknown_storage_and_empty_netlists():
    script = state_map_script()
    with pytest.raises(StateError, match="no storage nodes are known for sg13g2_dlhq_1"):
        script.storage_cells(NETLIST.replace("sg13g2_dfrbpq_1 _721_", "sg13g2_dlhq_1 _721_"))
    with pytest.raises(StateError, match="no storage cell"):
        script.storage_cells("module sar_ctrl;\nendmodule\n")
