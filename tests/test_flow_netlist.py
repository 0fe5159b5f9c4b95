import subprocess

import pytest

from conftest import CASES, ROOT

PORTS = "OUT CLK VDD VSS"


def convert(block, masters="flow_cells.spice"):
    return subprocess.run(
        ["awk", "-v", f"ports={PORTS}", "-v", f"masters={CASES / masters}",
         "-f", str(ROOT / "flow" / "cdl_spice.awk"), str(CASES / block)],
        capture_output=True, text=True, check=False)


def test_block_as_subcircuit():
    run = convert("flow_block.cdl")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0].startswith("* blk as routed")
    assert lines[1] == ".subckt blk OUT CLK VDD VSS"
    assert lines[2] == "XOUT__DFF_P_ CLK count_0_ VSS VSS  VDD VDD OUT kit__dff"
    assert lines[3] == "X_1_ OUT VSS VSS VDD VDD count_0_ kit__inv"
    assert lines[4] == ".ends blk"


def test_only_used_cells_appended():
    run = convert("flow_block.cdl")
    assert run.returncode == 0, run.stderr
    subckts = [line.split()[1] for line in run.stdout.splitlines() if line.startswith(".subckt")]
    assert subckts == ["blk", "kit__dff", "kit__inv"]
    assert run.stdout.count("\n.ends\n") == 2
    assert "X1 Y A VPWR VPB pfet w=2 l=1" in run.stdout


@pytest.mark.parametrize(
    "block, masters, phrase",
    [
        ("flow_block_missing_port.cdl", "flow_cells.spice", "port"),
        ("flow_block_unknown_cell.cdl", "flow_cells.spice", "kit__nand is not in"),
        ("flow_block_stray_card.cdl", "flow_cells.spice", "card: R_1_"),
        ("flow_block.cdl", "no_such_file.spice", "cannot read"),
        ("empty.txt", "flow_cells.spice", "count of subcircuits 0"),
    ],
)
def test_bad_input_fails(block, masters, phrase):
    run = convert(block, masters)
    assert run.returncode != 0
    assert phrase in run.stderr


def convert_extracted(block):
    return subprocess.run(
        ["awk", "-v", f"ports={PORTS}", "-f", str(ROOT / "flow" / "ext_spice.awk"), str(CASES / block)],
        capture_output=True, text=True, check=False)


def test_extracted_block():
    run = convert_extracted("flow_extracted.spice")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0].startswith("* blk as extracted")
    assert "(2 transistors, 3 capacitors)" in lines[0]
    assert lines[1] == ".subckt blk OUT CLK VDD VSS"
    assert lines[3] == ("X1 OUT x_dff_0/a_27_47# VDD VDD sky130_fd_pr__pfet_01v8_hvt "
                        "ad=0.26 pd=2.52 as=0.3012 ps=2.66 w=1 l=0.15")
    assert lines[4:] == ["C1 OUT CLK 0.01871f", "C2 VDD VSS 0.55189p", "C3 x_dff_0/a_27_47# VSS 0.64961f",
                         ".ends blk"]


@pytest.mark.parametrize(
    "block, phrase",
    [
        ("flow_extracted_missing_port.spice", "port list without VSS"),
        ("flow_extracted_unknown_model.spice", "device model sky130_fd_pr__pfet_01v8_lvt"),
        ("flow_extracted_no_area.spice", "value as=0 of X1"),
        ("flow_extracted_short_card.spice", "device card: X1"),
        ("flow_extracted_stray_card.spice", "card: R0"),
        ("flow_extracted_garbled_value.spice", "capacitor card: C1"),
        ("empty.txt", "count of subcircuits 0"),
        ("no_such_file.spice", "cannot open"),
    ],
)
def test_bad_extraction_fails(block, phrase):
    run = convert_extracted(block)
    assert run.returncode != 0
    assert phrase in run.stderr
