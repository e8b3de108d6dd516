"""Tests of the model's parameter fits."""

import math

import numpy as np
import pytest

from cactra import fit

TABLE = """\
                                Constant values
--------------------------------------------------------------------------------
Index   vod_1           gain_1
--------------------------------------------------------------------------------
0\t-1.2\t2.0
1\t-0.6\t900.0
2\t0.0\t4000.0
3\t0.5\t1000.0
4\t1.0\t3.0
"""

NOISE = """\
inoise_total = 4.0e-06
onoise_total = 0.02
onoise_total.m.xota.xm1.msky130_fd_pr__nfet_01v8 = 0.012
onoise_total.m.xota.xm1.msky130_fd_pr__nfet_01v8.1overf = 0.009
onoise_total.m.xota.xm1.msky130_fd_pr__nfet_01v8.id = 0.0079372539
onoise_total.m.xota.xm2.msky130_fd_pr__pfet_01v8 = 0.016
onoise_total.m.xota.xm2.msky130_fd_pr__pfet_01v8.1overf = 0.016
onoise_total.m.xota.xm2.msky130_fd_pr__pfet_01v8.id = 0.0
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# Print tables and gain curves
def test_gain_curve_reads_the_table_and_its_reach(tmp_path):
    curve = fit.gain_curve(write(tmp_path, "gain.txt", TABLE), least_points=5)
    assert np.array_equal(curve.vod, [-1.2, -0.6, 0.0, 0.5, 1.0])
    assert curve.swing == 1.0
    assert curve(0.25) == pytest.approx(2500.0)


def test_gain_over_takes_the_lowest_gain_inside_the_reach(tmp_path):
    curve = fit.gain_curve(write(tmp_path, "gain.txt", TABLE), least_points=5)
    assert fit.gain_over(curve, 0.6) == 900.0
    assert fit.gain_over(curve, 0.5) == 1000.0
    with pytest.raises(ValueError):
        fit.gain_over(curve, 1.1)


def test_gain_curve_fails_on_too_few_points(tmp_path):
    with pytest.raises(ValueError, match="points"):
        fit.gain_curve(write(tmp_path, "gain.txt", TABLE))


def test_print_table_fails_on_a_missing_row(tmp_path):
    text = TABLE.replace("2\t0.0\t4000.0\n", "")
    with pytest.raises(ValueError, match="missing"):
        fit.print_table(write(tmp_path, "gain.txt", text), 2)


def test_print_table_fails_on_a_garbled_row(tmp_path):
    text = TABLE.replace("4000.0", "4e3e3")
    with pytest.raises(ValueError, match="unreadable"):
        fit.print_table(write(tmp_path, "gain.txt", text), 2)


def test_print_table_fails_without_rows(tmp_path):
    with pytest.raises(ValueError, match="no table rows"):
        fit.print_table(write(tmp_path, "gain.txt", "nothing here\n"), 2)


# Noise
def test_noise_split_adds_powers_and_scales_to_the_input(tmp_path):
    total, share, devices = fit.noise_split(write(tmp_path, "noise.txt", NOISE))
    assert total == 4e-6
    assert share == pytest.approx((0.009 ** 2 + 0.016 ** 2) / 0.02 ** 2)
    assert [name for name, _ in devices] == ["m.xota.xm2.msky130_fd_pr__pfet_01v8",
                                              "m.xota.xm1.msky130_fd_pr__nfet_01v8"]
    assert devices[0][1] == pytest.approx(0.016 * 4e-6 / 0.02)


def test_noise_split_fails_when_devices_do_not_add_up(tmp_path):
    text = NOISE.replace("onoise_total = 0.02", "onoise_total = 0.04")
    with pytest.raises(ValueError, match="add to"):
        fit.noise_split(write(tmp_path, "noise.txt", text))


def test_noise_split_fails_without_its_total(tmp_path):
    text = NOISE.replace("inoise_total = 4.0e-06\n", "")
    with pytest.raises(ValueError, match="inoise_total"):
        fit.noise_split(write(tmp_path, "noise.txt", text))


def test_noise_densities_give_back_the_band_power():
    white, flicker = fit.noise_densities(10e-6, 0.25)
    band = white * (8000 - 94) + flicker * math.log(8000 / 94)
    assert band == pytest.approx(1e-10)
    assert flicker * math.log(8000 / 94) == pytest.approx(0.25e-10)


def test_noise_bandwidth_of_a_one_pole_loop():
    assert fit.noise_bandwidth(40e6, 0.8) == pytest.approx(math.pi / 2 * 32e6)


# Capacitor arrays
def test_capacitor_units_count_each_pair(tmp_path):
    netlist = write(tmp_path, "caps.spice", """\
.subckt other a b
xc1 cspt cspb sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
.ends
.subckt caps2 cspt cspb cipt cipb vdum
XC_1 cspt cspb sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
XC_2 cipt cipb sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
XC_3 cipt cipb sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
XC_4 vdum vdum sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
.ends
""")
    counts = fit.capacitor_units(netlist, "caps2", [("cspt", "cspb"), ("cipt", "cipb")])
    assert counts == {("cspt", "cspb"): 1, ("cipt", "cipb"): 2}


def test_capacitor_units_fail_on_a_missing_array(tmp_path):
    netlist = write(tmp_path, "caps.spice", ".subckt caps1 a b\n.ends\n")
    with pytest.raises(ValueError, match="no unit capacitors"):
        fit.capacitor_units(netlist, "caps2", [("cspt", "cspb")])
