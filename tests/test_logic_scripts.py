"""Known answers for the DWA logic's scripts: flow figures, reset-test figures, netlist generator."""

import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


flow_figures = load("flow/flow_figures.py", "flow_figures")
dwa_reset = load("benches/dwa_reset.py", "dwa_reset")
logic_netlist = load("tools/logic_netlist.py", "logic_netlist")


def timing_log(slow_setup=3.5, slow_hold=0.7, fast_setup=8.0, fast_hold=0.25, antenna=0,
               open_nets=0, unconstrained=0, paths=34):
    return "\n".join([
        "[INFO ORD-0030] Using 1 thread(s).",
        f"unconstrained_endpoints {unconstrained}",
        "Startpoint: level[4] (input port clocked by clk)",
        f"slack slow setup {slow_setup} paths {paths}",
        f"slack slow hold {slow_hold} paths {paths}",
        f"slack fast setup {fast_setup} paths {paths}",
        f"slack fast hold {fast_hold} paths {paths}",
        "[INFO ANT-0002] Found 0 net violations.",
        f"antenna_nets {antenna}",
        f"open_nets {open_nets}",
    ])


# flow figures

def test_worst_slack_known_answer():
    figures = flow_figures.timing_figures(timing_log())
    assert figures["setup_slack_ns"] == pytest.approx(3.5)
    assert figures["hold_slack_ns"] == pytest.approx(0.25)


@pytest.mark.parametrize("slow, fast", [(2.0, 5.0), (5.0, 2.0), (-0.3, 1.0), (1.0, -0.3)])
def test_worst_slack_either_corner(slow, fast):
    figures = flow_figures.timing_figures(
        timing_log(slow_setup=slow, fast_setup=fast, slow_hold=fast / 10, fast_hold=slow / 10))
    assert figures["setup_slack_ns"] == pytest.approx(min(slow, fast))
    assert figures["hold_slack_ns"] == pytest.approx(min(slow, fast) / 10)


@pytest.mark.parametrize("drop", ["slack slow setup", "slack fast hold", "antenna_nets",
                                  "open_nets", "unconstrained_endpoints"])
def test_missing_line_fails(drop):
    text = "\n".join(line for line in timing_log().splitlines() if not line.startswith(drop))
    with pytest.raises(flow_figures.ReportError):
        flow_figures.timing_figures(text)


@pytest.mark.parametrize("bad", ["slack slow setup INF paths 34", "slack slow setup paths 34",
                                 "slack slow setup 1.0", "antenna_nets many", "open_nets 1 2"])
def test_garbled_line_fails(bad):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.timing_figures(timing_log() + "\n" + bad)


def test_untimed_design_fails():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.timing_figures(timing_log(paths=0))
    with pytest.raises(flow_figures.ReportError):
        flow_figures.timing_figures(timing_log(unconstrained=3))


def test_route_drc():
    assert flow_figures.route_drc(json.dumps({"detailedroute__route__drc_errors": 5})) == 5
    for text in ["{}", "not json", json.dumps({"detailedroute__route__drc_errors": "0"})]:
        with pytest.raises(flow_figures.ReportError):
            flow_figures.route_drc(text)


def test_violations_add_every_kind(tmp_path, capsys):
    timing = tmp_path / "timing.log"
    route = tmp_path / "route.json"
    timing.write_text(timing_log(antenna=2, open_nets=4))
    route.write_text(json.dumps({"detailedroute__route__drc_errors": 1}))
    assert flow_figures.main(["flow_figures.py", str(timing), str(route)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 7" in lines
    assert "setup_slack_ns = 3.500" in lines
    assert "hold_slack_ns = 0.250" in lines


def test_missing_report_fails(tmp_path):
    timing = tmp_path / "timing.log"
    timing.write_text(timing_log())
    assert flow_figures.main(["flow_figures.py", str(timing), str(tmp_path / "none.json")]) == 1


# reset test figures

def test_reset_figures():
    log = "samples = 17\nunknown_outputs = 3\n"
    assert dwa_reset.bench_figures(log) == {"samples": 17, "unknown_outputs": 3}


@pytest.mark.parametrize("log", ["samples = 17\n", "unknown_outputs = 0\n",
                                 "samples = 0\nunknown_outputs = 0\n",
                                 "samples = 17\nunknown_outputs = 0\nunknown_outputs = 0\n",
                                 "samples = 17\nunknown_outputs = x\n"])
def test_reset_figures_incomplete(log):
    with pytest.raises(dwa_reset.RunError):
        dwa_reset.bench_figures(log)


# netlist generator

KIT = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__nand2_1 B A VGND VNB VPB VPWR Y
X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
X2 a b c d sky130_fd_pr__pfet_01v8 w=1 l=1
X3 a b c d sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
"""

PORT_DECLARATIONS = """ input clk; input reset_n; input [6:0] level; output [6:0] units; output [6:0] code;
"""


def verilog(body):
    ports = "clk, reset_n, level, units, code"
    rest = "\n".join(f" sky130_fd_sc_hd__inv_1 keep{k} (.A(level[{k}]), .Y(units[{k}]));"
                     for k in range(7))
    rest += "\n" + "\n".join(f" sky130_fd_sc_hd__nand2_1 out{k} (.A(clk), .B(reset_n), .Y(code[{k}]));"
                             for k in range(7))
    return f"module modulator_logic ({ports});\n{PORT_DECLARATIONS}{body}\n{rest}\nendmodule\n"


def test_netlist_pin_order_and_supplies():
    cells = logic_netlist.kit_pin_orders(KIT)
    text, used, transistors = logic_netlist.build(
        verilog(" wire n1;\n sky130_fd_sc_hd__nand2_1 g1 (.A(level[0]), .B(\\level[1] ), .Y(n1));\n"
                " sky130_fd_sc_hd__inv_1 g2 (.A(n1), .Y());\n sky130_fd_sc_hd__fill_1 FILLER_0 ();"),
        cells)
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by tools/logic_netlist.py")
    assert "Xg1 level1 level0 vss vss vdd vdd n1 sky130_fd_sc_hd__nand2_1" in lines
    assert "Xg2 n1 vss vss vdd vdd g2_y_unused sky130_fd_sc_hd__inv_1" in lines
    assert not any("fill_1" in line for line in lines if line.startswith("X"))
    assert used == {"sky130_fd_sc_hd__nand2_1": 8, "sky130_fd_sc_hd__inv_1": 8}
    assert transistors == 8 * 4 + 8 * 2
    # the wire load sits on internal nets only
    loads = [line for line in lines if line.startswith("Cw")]
    assert loads == ["Cw1 n1 vss 2f"]
    assert lines[3].split()[1:] == ["modulator_logic", *logic_netlist.PORTS, "vdd", "vss"]


def test_netlist_port_alias():
    cells = logic_netlist.kit_pin_orders(KIT)
    text, _, _ = logic_netlist.build(
        verilog(" wire n1;\n sky130_fd_sc_hd__inv_1 g1 (.A(level[0]), .Y(n1));\n"
                " assign units[0] = n1;").replace(
            " sky130_fd_sc_hd__inv_1 keep0 (.A(level[0]), .Y(units[0]));", ""),
        cells)
    assert "Xg1 level0 vss vss vdd vdd units0 sky130_fd_sc_hd__inv_1" in text.splitlines()


@pytest.mark.parametrize("body", [
    " sky130_fd_sc_hd__nand2_1 g1 (.A(level[0]), .Y(n1));",          # input pin left out
    " sky130_fd_sc_hd__nor2_1 g1 (.A(level[0]), .B(clk), .Y(n1));",   # not in the kit file
    " other_cell g1 (.A(level[0]), .Y(n1));",                         # not a kit cell
    " sky130_fd_sc_hd__inv_1 g1 (.A(1'b0), .Y(n1));",                 # constant, no tie cell
    " sky130_fd_sc_hd__inv_1 g1 (.A(level[0]) .Y(n1)",                # garbled
])
def test_netlist_faults_fail(body):
    cells = logic_netlist.kit_pin_orders(KIT)
    with pytest.raises(logic_netlist.NetlistError):
        logic_netlist.build(verilog(body), cells)


def test_netlist_unconnected_port_fails():
    cells = logic_netlist.kit_pin_orders(KIT)
    text = verilog("").replace(" sky130_fd_sc_hd__inv_1 keep6 (.A(level[6]), .Y(units[6]));", "")
    with pytest.raises(logic_netlist.NetlistError):
        logic_netlist.build(text, cells)
