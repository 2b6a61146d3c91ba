import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

REPORT = """\
==========================================================================
finish report_checks -path_delay min
--------------------------------------------------------------------------
Startpoint: xarmed (negative level-sensitive latch clocked by en)
Endpoint: xcore_on_b (rising clock gating-check end-point clocked by en)
Corner: fast

Startpoint: en (input port clocked by en)
Corner: slow

==========================================================================
finish report_checks -path_delay max
--------------------------------------------------------------------------
Startpoint: xarmed (negative level-sensitive latch clocked by en)
Corner: slow

==========================================================================
finish report_checks -path_delay max reg to reg
--------------------------------------------------------------------------
No paths found.

"""

NETLIST = """\
module nipox_ctrl (en, pd, ref_on, armed);
 input en;
 input pd;
 output ref_on;
 output armed;
 wire _0_;
 wire _1_;

 sky130_fd_sc_hd__conb_1 _2_ (.HI(_0_), .LO(_1_));
 sky130_fd_sc_hd__dlrtn_1 \\ctrl/xarmed[0] (.D(_0_),
    .Q(armed),
    .RESET_B(ref_on),
    .GATE_N(_1_));
 sky130_fd_sc_hd__inv_2 xref_on (.A(pd), .Y(ref_on));
endmodule
"""

# fill, tap and decap cells have supply pins only, so they are written with an empty pin list
PHYSICAL = """\
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_3 ();
 sky130_ef_sc_hd__decap_12 FILLER_1_5 ();
 sky130_fd_sc_hd__decap_3 PHY_0 ();
endmodule
"""


def cell_spice():
    return (ROOT / "circuits" / "nipox_ctrl.spice").read_text()


def kit_pins():
    assert flow.KIT_SPICE.is_file(), f"{flow.KIT_SPICE} is missing"
    return flow.kit_pins(flow.KIT_SPICE.read_text())


# metrics and figures

def write_json(folder, values):
    path = folder / "6_report.json"
    path.write_text(json.dumps(values))
    return path


@pytest.mark.parametrize("value", [-0.125, 3, 0.0])
def test_figure_known_answer(tmp_path, value):
    values = flow.metrics(write_json(tmp_path, {"finish__timing__setup__ws": value, "other": "text"}))
    found = flow.figure(values, "finish__timing__setup__ws", "6_report.json")
    assert found == value and isinstance(found, float)


@pytest.mark.parametrize("values", [
    {"finish__timing__hold__ws": 0.2},
    {"finish__timing__setup__ws": "0.2"},
    {"finish__timing__setup__ws": None},
    {"finish__timing__setup__ws": True},
    {"finish__timing__setup__ws": float("nan")},
    {"finish__timing__setup__ws": float("inf")},
    {"finish__timing__setup__ws": 1e30},
    {"finish__timing__setup__ws": -1e30},
])
def test_figure_missing_or_garbled_fails(tmp_path, values):
    read = flow.metrics(write_json(tmp_path, values))
    with pytest.raises(flow.FlowError):
        flow.figure(read, "finish__timing__setup__ws", "6_report.json")


@pytest.mark.parametrize("text", ["", "slack 0.2\n", '{"finish__timing__setup__ws": 0.2', "[0.2]", "0.2"])
def test_metrics_of_a_file_that_is_not_a_table_fails(tmp_path, text):
    path = tmp_path / "6_report.json"
    path.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.metrics(path)


def test_metrics_of_a_binary_file_fails(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_bytes(b"\xff\xfe\x00\x01")
    with pytest.raises(flow.FlowError):
        flow.metrics(path)


def test_metrics_of_a_missing_file_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.metrics(tmp_path / "6_report.json")


# drc report

def test_drc_count_of_an_empty_report():
    assert flow.drc_count("") == 0
    assert flow.drc_count("\n  \n") == 0


def test_drc_count_of_two_violations():
    text = ("violation type: Short\n"
            "    srcs: net_a net_b\n"
            "    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1\n"
            "violation type: Metal Spacing\n"
            "\tsrcs: net_c PIN/core_on\n"
            "\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer li1\n")
    assert flow.drc_count(text) == 2


def test_drc_count_of_an_unknown_line_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_count("violation type: Short\n    srcs: net_a\nreport cut short\n")


# report sections

def test_worst_path_corners_known_answer():
    assert flow.worst_path_corners(REPORT, "finish report_checks -path_delay min") == ["fast", "slow"]
    assert flow.worst_path_corners(REPORT, "finish report_checks -path_delay max") == ["slow"]


def test_section_stops_at_the_next_rule():
    body = flow.section(REPORT, "finish report_checks -path_delay max")
    assert body[0].startswith("Startpoint: xarmed")
    assert not any("reg to reg" in line for line in body)


def test_missing_section_fails():
    with pytest.raises(flow.FlowError):
        flow.section(REPORT, "finish report_checks -unconstrained")
    with pytest.raises(flow.FlowError):
        flow.worst_path_corners(REPORT.replace("-path_delay min\n", "-path_delay mim\n"), "finish report_checks -path_delay min")


def test_section_without_a_path_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_path_corners(REPORT, "finish report_checks -path_delay max reg to reg")


# verilog netlists

def test_verilog_ties_become_constants():
    cells = flow.logic_cells(flow.verilog_cells(NETLIST))
    assert cells == {
        "ctrl/xarmed[0]": ("sky130_fd_sc_hd__dlrtn_1", {"d": "1'b1", "q": "armed", "reset_b": "ref_on", "gate_n": "1'b0"}),
        "xref_on": ("sky130_fd_sc_hd__inv_2", {"a": "pd", "y": "ref_on"}),
    }


def test_verilog_reads_escaped_names_and_the_tie():
    cells = flow.verilog_cells(NETLIST)
    assert set(cells) == {"_2_", "ctrl/xarmed[0]", "xref_on"}
    assert cells["_2_"] == ("sky130_fd_sc_hd__conb_1", {"hi": "_0_", "lo": "_1_"})


def test_logic_cells_drop_physical_cells():
    cells = dict(flow.verilog_cells(NETLIST))
    cells.update({name: (cell, {}) for name, cell in [
        ("tap_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"), ("filler_0_3", "sky130_fd_sc_hd__fill_2"),
        ("filler_1_5", "sky130_ef_sc_hd__decap_12"), ("phy_0", "sky130_fd_sc_hd__decap_3")]})
    assert set(flow.logic_cells(cells)) == {"ctrl/xarmed[0]", "xref_on"}


def test_verilog_with_physical_cells_reads():
    cells = flow.logic_cells(flow.verilog_cells(NETLIST.replace("endmodule\n", PHYSICAL)))
    assert set(cells) == {"ctrl/xarmed[0]", "xref_on"}


@pytest.mark.parametrize("old, new", [
    (" wire _1_;\n", " wire _1_;\n assign armed = _0_;\n"),
    (" sky130_fd_sc_hd__inv_2 xref_on", " sky130_fd_sc_hd__inv_1 XREF_ON (.A(en), .Y(_3_));\n sky130_fd_sc_hd__inv_2 xref_on"),
    (".A(pd), .Y(ref_on)", ".A(pd) .Y(ref_on)"),
    ("endmodule\n", ""),
])
def test_verilog_statement_that_cannot_be_read_fails(old, new):
    assert old in NETLIST
    with pytest.raises(flow.FlowError):
        flow.verilog_cells(NETLIST.replace(old, new))


# differences

def test_differences_name_each_instance():
    expected = {
        "xa": ("sky130_fd_sc_hd__inv_2", {"a": "pd", "y": "ref_on"}),
        "xb": ("sky130_fd_sc_hd__nand2_8", {"a": "en", "b": "armed", "y": "core_on_b"}),
        "xc": ("sky130_fd_sc_hd__clkinv_16", {"a": "core_on_b", "y": "core_on"}),
    }
    found = {
        "xa": expected["xa"],
        "xb": ("sky130_fd_sc_hd__nand2_8", {"a": "armed", "b": "en", "y": "core_on_b"}),
        "xd": ("sky130_fd_sc_hd__buf_1", {"a": "core_on", "x": "core_on_buffered"}),
    }
    lines = flow.differences(expected, found)
    assert len(lines) == 3
    assert [line.split()[0].rstrip(":") for line in lines] == ["xb", "xc", "xd"]
    assert "missing" in lines[1] and "added" in lines[2]
    assert flow.differences(expected, dict(expected)) == []


# the simulated cells against the placed cells

def test_cell_netlist_matches_the_simulated_cells():
    placed = flow.logic_cells(flow.verilog_cells((ROOT / "rtl" / "nipox_ctrl_cells.sv").read_text()))
    simulated = flow.spice_cells(cell_spice(), kit_pins())
    assert flow.differences(simulated, placed) == []
    assert len(placed) == 9
    assert placed["xarmed"][1]["d"] == "1'b1"
    assert placed["xcode3"][1] == {"d": "trim[3]", "gate_n": "core_on", "q": "code[3]"}


@pytest.mark.parametrize("old, new, instance", [
    ("VDDC VDDC core_on_b sky130_fd_sc_hd__nand2_8", "VDDC VDDC core_on_b sky130_fd_sc_hd__nand2_1", "xcore_on_b"),
    ("xcode2 TRIM2 CORE_ON", "xcode2 TRIM3 CORE_ON", "xcode2"),
    ("xarmed VDDC EN REF_ON", "xarmed VDDC EN PD", "xarmed"),
    ("xarmed VDDC EN", "xarmed VSS EN", "xarmed"),
])
def test_changed_spice_cell_gives_a_difference(old, new, instance):
    text = cell_spice()
    assert old in text
    placed = flow.logic_cells(flow.verilog_cells((ROOT / "rtl" / "nipox_ctrl_cells.sv").read_text()))
    lines = flow.differences(flow.spice_cells(text.replace(old, new), kit_pins()), placed)
    assert len(lines) == 1 and lines[0].startswith(instance)


@pytest.mark.parametrize("old, new", [
    ("core_on_b VSS VSS VDDC VDDC CORE_ON", "core_on_b VSS VSS VDDC VSS CORE_ON"),
    ("xref_on PD VSS VSS", "xref_on PD VSS VDDC"),
    ("xcode0 TRIM0 CORE_ON VSS", "xcode0 TRIM0 CORE_ON REF_ON"),
])
def test_spice_supply_on_the_wrong_net_fails(old, new):
    text = cell_spice()
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.spice_cells(text.replace(old, new), kit_pins())


@pytest.mark.parametrize("old, new", [
    ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_nokit"),
    ("CORE_ON sky130_fd_sc_hd__clkinv_16", "sky130_fd_sc_hd__clkinv_16"),
    (".subckt nipox_ctrl ", ".subckt nipox_ctrl_old "),
])
def test_spice_that_cannot_be_matched_to_the_kit_fails(old, new):
    text = cell_spice()
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.spice_cells(text.replace(old, new), kit_pins())


def test_kit_pins_follow_a_continued_subckt_line():
    pins = flow.kit_pins(".subckt sky130_fd_sc_hd__sdfbbn_1 CLK_N D RESET_B SCD SCE SET_B VGND VNB VPB VPWR\n+ Q Q_N\n.ends\n")
    assert pins["sky130_fd_sc_hd__sdfbbn_1"][-2:] == ["q", "q_n"]
