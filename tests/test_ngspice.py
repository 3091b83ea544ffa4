# =============================================================================
# test_ngspice.py  runner and figure parsing of the command benches
# =============================================================================

import pytest

from donar import ngspice

def test_figures_reads_name_value_lines_only():
    output = "lock_error_ps = 12.5\n  power_mw=3.6\nNo. of Data Rows : 11151\nfirst_fb = 2.1e-08\n"
    assert ngspice.figures(output) == {"lock_error_ps": 12.5, "power_mw": 3.6, "first_fb": 2.1e-08}


def test_figures_skips_an_unexpanded_value():
    assert ngspice.figures("point_0 = $&period0\n") == {}


def test_corner_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.corner()


def test_run_returns_output_of_a_good_deck(tmp_path):
    deck = "divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho half = $&v(b)\n.endc\n.end\n"
    assert ngspice.figures(ngspice.run(deck, tmp_path, "good"))["half"] == pytest.approx(0.9)
    assert not (tmp_path / ".spiceinit").exists()


def test_run_raises_on_a_failed_measure(tmp_path):
    deck = ("step\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.control\ntran 10p 2n\n"
            "meas tran never when v(a)=5 rise=1\necho never = $&never\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, "bad")


def test_band_alters_put_the_msb_on_vband5():
    assert ngspice.band_alters(33, 1.8) == ["alter vband0 dc=1.8"] + [
        f"alter vband{bit} dc=0" for bit in range(1, 5)] + ["alter vband5 dc=1.8"]


def test_print_figures_gives_lines_that_parse_back(capsys):
    ngspice.print_figures([("f_mhz", 1234.5678), ("offset_ps", -0.00012345)])
    assert ngspice.figures(capsys.readouterr().out) == {"f_mhz": 1234.57, "offset_ps": -0.00012345}


def test_pwl_keeps_ten_digits_of_time_and_six_points_a_line():
    points = [(k * 1e-9 + 151.3183e-12, 1.8 * (k % 2)) for k in range(8)]
    text = ngspice.pwl(points)
    lines = text.split("\n")
    assert [line.count(" ") for line in lines] == [11, 4]
    assert lines[0].startswith("pwl(1.513183000e-10 0 1.151318300e-09 1.8 ")
    assert lines[1] == "+ 6.151318300e-09 0 7.151318300e-09 1.8)"


def test_pwl_takes_its_value_format():
    text = ngspice.pwl([(0.0, 0.0), (2e-9, 0.0301234567)], value_format=".6e")
    assert text == "pwl(0.000000000e+00 0.000000e+00 2.000000000e-09 3.012346e-02)"
    assert ngspice.pwl([(2e-9, 0.0301234567)]) == "pwl(2.000000000e-09 0.03012)"
