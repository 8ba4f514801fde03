import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import array_loads  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "array_loads.py")


# NETLISTS
def cell(bitline="0.5f", complement="0.5f", wordline="0.9f"):
    return "\n".join([
        ".subckt ticsa_bitcell BL BLB WL VDD VSS",
        "X0 q WL BL VSS sg13_lv_nmos w=0.2u l=0.13u",
        f"Cw0 BL VSS {bitline}", f"Cw1 BLB VSS {complement}", f"Cw2 WL VSS {wordline}",
        ".ends ticsa_bitcell"])


def array(bitline=7.0, coupling=1.0, wordline=11.0, skip=None):
    lines = [".subckt ticsa_array_core BL0 VDD VSS"]
    for column in range(16):
        for net in (f"BL{column}", f"BLB{column}"):
            if net != skip:
                lines.append(f"C{net} {net} VSS {bitline}f")
    for column in range(15):
        lines.append(f"CN{column} BLB{column} BL{column + 1} {coupling}f")
    for row in range(16):
        if f"WL{row}" != skip:
            lines.append(f"CW{row} WL{row} VSS {wordline * 1e-15:.4e}")
    lines.append(".ends ticsa_array_core")
    return "\n".join(lines)


def figures(text):
    return {key: float(value) for key, value in (line.split(" = ") for line in array_loads.report(
        text, "ticsa_bitcell", "ticsa_array_core"))}


# KNOWN ANSWERS
def test_known_answer():
    found = figures(cell() + "\n" + array())
    assert found["cell_bitline_ff"] == pytest.approx(0.5)
    assert found["cell_bitline_sum_ff"] == pytest.approx(8.0)
    # the outer lines carry one coupling, the others two
    assert found["array_bitline_ff"] == pytest.approx(8.0)
    assert found["array_bitline_least_ff"] == pytest.approx(7.0)
    assert found["neighbour_coupling_ff"] == pytest.approx(1.0)
    assert found["cell_wordline_ff"] == pytest.approx(0.9)
    assert found["array_wordline_ff"] == pytest.approx(11.0)
    assert found["array_wordline_per_cell_ff"] == pytest.approx(11.0 / 16, abs=1e-3)


@pytest.mark.parametrize("bitline, complement", [("0.5f", "0.7f"), ("0.7f", "0.5f")])
def test_larger_cell_line_taken_in_both_orders(bitline, complement):
    found = figures(cell(bitline, complement) + "\n" + array())
    assert found["cell_bitline_ff"] == pytest.approx(0.7)


def test_units():
    assert array_loads.farads("0.01095f") == pytest.approx(1.095e-17)
    assert array_loads.farads("1.2321e-16") == pytest.approx(1.2321e-16)
    assert array_loads.farads("2p") == pytest.approx(2e-12)
    assert array_loads.farads("0") == 0


def test_one_wider_coupling_is_the_worst_in_both_orders():
    text = cell() + "\n" + array()
    first = text.replace("CN0 BLB0 BL1 1.0f", "CN0 BLB0 BL1 2.0f")
    last = text.replace("CN14 BLB14 BL15 1.0f", "CN14 BLB14 BL15 2.0f")
    for changed in (first, last):
        found = figures(changed)
        assert found["neighbour_coupling_ff"] == pytest.approx(2.0)
        assert found["neighbour_coupling_least_ff"] == pytest.approx(1.0)


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("text", [
    "", cell(), array(), cell() + "\n" + array(skip="BLB15"), cell() + "\n" + array(skip="WL3"),
    cell(bitline="0.5x") + "\n" + array(), cell().replace("Cw1 BLB VSS 0.5f", "Cw1 BLB") + "\n" + array()])
def test_missing_or_garbled_input_fails(text):
    with pytest.raises(array_loads.LoadError):
        array_loads.report(text, "ticsa_bitcell", "ticsa_array_core")


def test_command_fails_without_netlist(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "--netlist", str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
