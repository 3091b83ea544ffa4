# =============================================================================
# test_dac.py  code parsing of the DAC step bench
# =============================================================================

import pytest

from donar import dac
from donar.vco import BenchError

LINES = "\n".join(f"code {code} 1e-09 7e-09" for code in dac.CODES) + "\n"


def test_parse_reads_each_code():
    found = dac.parse(LINES)
    # six periods in 6 ns
    assert found == {code: pytest.approx(1.0e9) for code in dac.CODES}


def test_parse_rejects_an_unexpanded_measure():
    with pytest.raises(BenchError):
        dac.parse(LINES.replace("code 31 1e-09 7e-09", "code 31 $&start 7e-09"))


def test_parse_rejects_a_missing_code():
    with pytest.raises(BenchError):
        dac.parse(LINES.replace("code 33 1e-09 7e-09\n", ""))


def test_parse_rejects_cycles_out_of_order():
    with pytest.raises(BenchError):
        dac.parse(LINES.replace("code 30 1e-09 7e-09", "code 30 7e-09 1e-09"))


def test_deck_sets_every_code_and_shares_one_step():
    text = dac.deck("h.spice", "n.spice", 1.8)
    assert text.count(f"tran {dac.STEP:.4g} {dac.STOP:.4g}") == len(dac.CODES)
    # code 32 is band5 alone
    block = "".join(f"alter vband{bit} dc=0\n" for bit in range(5)) + "alter vband5 dc=1.8\n"
    assert block in text
    assert text.count("alter vband5 dc=1.8") == 2
