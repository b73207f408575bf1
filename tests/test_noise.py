import numpy as np
import pytest

from hatchreadout import noise
from hatchreadout.waveforms import MeasurementError

NETLIST = """.subckt cta top in_p out vss
xcs in_p top sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=2 m=2
xcref in_p ref sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xco out vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 MF=1 m=1
.ends
.subckt other in_p vss
xbig in_p vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
"""


def test_mim_capacitance_sums_one_node_of_one_cell():
    expected = 2.0e-15 * (2 * 11.15 ** 2 + 2.25 ** 2)
    assert noise.mim_capacitance(NETLIST, "cta", "in_p") == pytest.approx(expected)
    assert noise.mim_capacitance(NETLIST, "cta", "out", "high") == pytest.approx(2.23e-15 * 4.745 ** 2)


def test_mim_capacitance_missing_node_fails():
    with pytest.raises(MeasurementError, match="no capacitor"):
        noise.mim_capacitance(NETLIST, "cta", "b")


@pytest.mark.parametrize("sign", [1, -1])
def test_tail_fit_known_tail(sign):
    n_ut, t0, start = 0.05, 20e-9, 100e-9
    time = np.linspace(0, 300e-9, 3001)
    since = np.clip(time - start, 0, None)
    voltage = 1.0 - sign * n_ut * np.log((since + t0) / t0)
    fitted_n_ut, fitted_t0 = noise.tail_fit(time, voltage, start, 250e-9)
    assert fitted_n_ut == pytest.approx(n_ut, rel=0.02)
    assert fitted_t0 == pytest.approx(t0, rel=0.05)


def test_tail_fit_flat_fails():
    time = np.linspace(0, 300e-9, 301)
    with pytest.raises(MeasurementError):
        noise.tail_fit(time, np.ones_like(time), 100e-9, 250e-9)


def test_settled_fraction():
    assert noise.settled_fraction(125e-9, 325e-9, 20e-9) == pytest.approx(200 / 345)
