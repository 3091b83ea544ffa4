# =============================================================================
# test_extracted.py  finger merging of the drawn core's netlist
# =============================================================================

from pathlib import Path

import pytest

from donar import extracted
from donar.extracted import ExtractedError

CASES = Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XC":
            found[words[0]] = words
    return found


def test_parallel_fingers_merge():
    found = devices(extracted.merge((CASES / "osc_fingers.spice").read_text()))
    first = dict(word.split("=") for word in found["X0"][6:])
    assert found["X0"][1:5] == ["on0", "outn", "tail0", "vss"]
    assert float(first["w"]) == pytest.approx(15)
    assert int(first["nf"]) == 3
    assert float(first["as"]) == pytest.approx(2.175)
    assert float(first["pd"]) == pytest.approx(15.87)
    assert float(first["l"]) == pytest.approx(0.3)


def test_other_length_stays_apart():
    found = devices(extracted.merge((CASES / "osc_fingers.spice").read_text()))
    third = dict(word.split("=") for word in found["X3"][6:])
    assert float(third["w"]) == pytest.approx(5)
    assert int(third["nf"]) == 1
    assert "X1" not in found and "X2" not in found


def test_dummy_dropped_resistor_and_wiring_kept():
    text = extracted.merge((CASES / "osc_fingers.spice").read_text())
    found = devices(text)
    assert "X4" not in found
    assert found["X5"][4] == "sky130_fd_pr__res_high_po_0p35"
    assert found["Cw0"][3] == "2.85e-14"
    assert "3 fingers" not in text and "4 fingers merged into 2 transistors and 1 shorted" in text


def test_missing_cell_fails():
    with pytest.raises(ExtractedError):
        extracted.merge("* nothing\n.subckt other a b\n.ends\n")


def test_garbled_parameter_fails():
    text = (CASES / "osc_fingers.spice").read_text().replace("w=5 l=0.5", "w=5x l=0.5")
    with pytest.raises(ExtractedError):
        extracted.merge(text)


def test_missing_width_fails():
    text = (CASES / "osc_fingers.spice").read_text().replace("w=5 l=0.5", "l=0.5")
    with pytest.raises(ExtractedError):
        extracted.merge(text)


def test_scaled_number():
    assert extracted.number("1.09984k") == pytest.approx(1099.84)
    assert extracted.number("2.85e-14") == pytest.approx(2.85e-14)
    with pytest.raises(ExtractedError):
        extracted.number("1.2q")
