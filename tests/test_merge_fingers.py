"""Finger merge of the extracted integrator1."""

import subprocess
import sys
from pathlib import Path

import pytest

LAYOUT = Path(__file__).parent.parent / "layout"
sys.path.insert(0, str(LAYOUT))

import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
HEADER = "* cell, extracted by Magic\n.subckt cell a b g vb\n"
CAPACITOR = "Cw0 a g 1.5e-15\n"
MIM = "X9 a b sky130_fd_pr__cap_mim_m3_1 l=11 w=11\n"

# Fingers alternate their source and drain, and only the outer ones have
# unshared diffusion on net b.
FOUR_FINGERS = [
    f"X1 a g b vb {NFET} ad=0.29 pd=2.58 as=0.58 ps=5.16 w=1 l=0.15\n",
    f"X2 b g a vb {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n",
    f"X3 a g b vb {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n",
    f"X4 b g a vb {NFET} ad=0.58 pd=5.16 as=0.29 ps=2.58 w=1 l=0.15\n",
]


def netlist(*devices):
    return (HEADER + "".join(devices) + ".ends cell\n").splitlines(keepends=True)


def merged(*devices):
    output, _ = merge_fingers.merge(netlist(*devices), "* generated\n")
    return output


def parameters(line):
    return {name: value for name, _, value in (field.partition("=") for field in line.split() if "=" in field)}


def mosfet_lines(output):
    return [line for line in output if "fet_" in line]


# Known answer
def test_four_fingers_become_one_instance_with_mean_areas():
    output = merged(FOUR_FINGERS[0], CAPACITOR, *FOUR_FINGERS[1:], MIM)
    print("".join(output))

    assert output[0] == "* generated\n"
    assert output[1:3] == HEADER.splitlines(keepends=True)
    assert CAPACITOR in output and MIM in output
    assert output[-1] == ".ends cell\n"

    [line] = mosfet_lines(output)
    assert line.split()[:6] == ["X1", "a", "g", "b", "vb", NFET]
    values = parameters(line)
    assert values["m"] == "4" and values["mult"] == "4"
    assert values["w"] == "1" and values["l"] == "0.15"
    assert float(values["ad"]) == pytest.approx(0.29)
    assert float(values["pd"]) == pytest.approx(2.58)
    assert float(values["as"]) == pytest.approx((0.58 + 0.29 + 0.29 + 0.58) / 4)
    assert float(values["ps"]) == pytest.approx((5.16 + 2.58 + 2.58 + 5.16) / 4)


def test_merged_instance_keeps_total_diffusion():
    [line] = mosfet_lines(merged(*FOUR_FINGERS))
    values = parameters(line)
    total = sum(float(parameters(finger)[name]) for finger in FOUR_FINGERS for name in ("ad", "as"))
    assert 4 * (float(values["ad"]) + float(values["as"])) == pytest.approx(total)


def test_lone_finger_is_kept_as_written():
    assert mosfet_lines(merged(FOUR_FINGERS[0])) == [FOUR_FINGERS[0]]


# Devices that must stay apart
@pytest.mark.parametrize("other", [
    f"X2 b h a vb {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n",
    f"X2 b g a vb {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15\n",
    f"X2 b g a vb {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.3\n",
    f"X2 b g a a {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n",
    f"X2 b g vb vb {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n",
    "X2 b g a vb sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n",
], ids=["gate", "width", "length", "bulk", "source", "model"])
def test_different_devices_are_not_merged(other):
    assert mosfet_lines(merged(FOUR_FINGERS[0], other)) == [FOUR_FINGERS[0], other]


# Input that must be refused
@pytest.mark.parametrize("garbled", [
    "+ w=1 l=0.15\n",
    "R1 a b 1k\n",
    "X5 a b sky130_fd_pr__res_xhigh_po_0p35 l=2\n",
    f"X5 a g b vb {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 m=2\n",
    f"X5 a g b vb {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 mult=2\n",
    f"X5 a g b {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n",
    f"X5 a g b vb {NFET} ad=0.29 pd=2.58 as=0.29 w=1 l=0.15\n",
    f"X5 a g b vb {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 nf=2\n",
    f"X5 a g b vb {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1u l=0.15\n",
    "Cw1 a 1e-15\n",
    ".include other.spice\n",
], ids=["continuation", "resistor", "kit resistor", "m", "mult", "three nodes", "no ps", "nf",
        "suffix", "short capacitor", "include"])
def test_garbled_input_fails(garbled):
    with pytest.raises(merge_fingers.NetlistError):
        merged(FOUR_FINGERS[0], garbled)


def test_unterminated_subcircuit_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(netlist(*FOUR_FINGERS)[:-1], "* generated\n")


def test_netlist_without_mosfets_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merged(CAPACITOR)


def test_fingers_of_two_subcircuits_stay_apart():
    lines = netlist(FOUR_FINGERS[0]) + netlist(FOUR_FINGERS[2])
    output, groups = merge_fingers.merge(lines, "* generated\n")
    assert mosfet_lines(output) == [FOUR_FINGERS[0], FOUR_FINGERS[2]]
    assert len(groups) == 2


# Command line
def test_script_writes_netlist_and_reports_groups(tmp_path):
    source = tmp_path / "extracted.spice"
    target = tmp_path / "merged.spice"
    source.write_text("".join(netlist(*FOUR_FINGERS, CAPACITOR)))
    result = subprocess.run([sys.executable, str(LAYOUT / "merge_fingers.py"), str(source), str(target)],
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    assert "4 fingers into X1" in result.stdout
    assert "4 MOSFETs into 1 instances" in result.stdout
    first_line = target.read_text().splitlines()[0]
    assert first_line.startswith("* generated by layout/merge_fingers.py")


def test_script_fails_and_writes_nothing_on_garbled_input(tmp_path):
    source = tmp_path / "extracted.spice"
    target = tmp_path / "merged.spice"
    source.write_text("".join(netlist(FOUR_FINGERS[0], "+ w=1\n")))
    result = subprocess.run([sys.executable, str(LAYOUT / "merge_fingers.py"), str(source), str(target)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "continuation" in result.stderr
    assert not target.exists()
