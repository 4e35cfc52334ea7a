import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import cam_seq_spice  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def load_cases():
    with open(os.path.join(CASES, "logic_kit_cells.spice")) as handle:
        pins = cam_seq_spice.read_subckt_pins(handle.read())
    with open(os.path.join(CASES, "logic_netlist.json")) as handle:
        design = json.load(handle)
    return pins, design


def test_subckt_pins_keep_kit_order_across_continuations():
    pins, _ = load_cases()
    assert pins["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert pins["sky130_fd_sc_hd__dlclkp_1"] == ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]


def test_instances_follow_kit_order_with_supplies_mapped():
    pins, design = load_cases()
    text, count = cam_seq_spice.write_spice(design, pins, "rtl/cam_seq.sv")
    lines = text.splitlines()
    assert count == 3
    assert "generated" in lines[0]
    assert ".subckt cam_seq clk rst_n sleep se we gclk clamp hdr_sleep ready VDD VSS" in lines
    assert "xclock_gate clk gate_enable VSS VSS VDD VDD gclk sky130_fd_sc_hd__dlclkp_1" in lines
    assert "xu2 sleep VSS VSS VDD VDD gate_enable sky130_fd_sc_hd__inv_1" in lines
    assert "xu3 VSS VSS VDD VDD state_0 nc_u3_LO sky130_fd_sc_hd__conb_1" in lines
    assert lines[-1] == ".ends cam_seq"
    assert ".subckt sky130_fd_sc_hd" not in text


def test_unknown_cell_fails():
    pins, design = load_cases()
    design["modules"]["cam_seq"]["cells"]["clock_gate"]["type"] = "sky130_fd_sc_hd__dlclkp_9"
    with pytest.raises(cam_seq_spice.NetlistError, match="not a kit subcircuit"):
        cam_seq_spice.write_spice(design, pins, "x")


def test_unconnected_input_fails():
    pins, design = load_cases()
    del design["modules"]["cam_seq"]["cells"]["clock_gate"]["connections"]["GATE"]
    with pytest.raises(cam_seq_spice.NetlistError, match="input GATE is unconnected"):
        cam_seq_spice.write_spice(design, pins, "x")


def test_constant_bit_fails():
    pins, design = load_cases()
    design["modules"]["cam_seq"]["cells"]["clock_gate"]["connections"]["GATE"] = ["1"]
    with pytest.raises(cam_seq_spice.NetlistError, match="constant"):
        cam_seq_spice.write_spice(design, pins, "x")


def test_missing_port_fails():
    pins, design = load_cases()
    del design["modules"]["cam_seq"]["ports"]["ready"]
    with pytest.raises(cam_seq_spice.NetlistError, match="port ready missing"):
        cam_seq_spice.write_spice(design, pins, "x")


def test_garbled_or_empty_library_fails():
    with pytest.raises(cam_seq_spice.NetlistError):
        cam_seq_spice.read_subckt_pins(".subckt\n.ends\n")
    with pytest.raises(cam_seq_spice.NetlistError):
        cam_seq_spice.read_subckt_pins("* nothing here\n")


def test_missing_json_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cam_seq_spice.main([str(tmp_path / "absent.json"), str(tmp_path / "out.sp"),
                            "--kit", os.path.join(CASES, "logic_kit_cells.spice")])
