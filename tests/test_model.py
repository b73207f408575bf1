import math

import numpy as np
import pytest

from hatchreadout import model
from hatchreadout.model_bench import coupling, node_load

# Q(0.5 / 0.15) = Q(3.3333), from a table of the normal distribution
ERROR_RATE_AT_HALF = 4.2906e-4

BLOCKS = {
    "reference_step_mv": 21.0,
    "cref_ff": 10.0,
    "cs_ff": 500.0,
    "column_arrival_ns": 0.0,
    "transfer_window_ns": 200.0,
    "gain": 16.0,
    "output_offset_mv": -1.0,
    "latch_offset_mv": 0.2,
    "noise_cta_nodes_uv": 60.0,
    "noise_clamp_uv": 60.0,
    "noise_sink_uv": 30.0,
    "noise_output_uv": 10.0,
}


def test_error_rate_at_half_millivolt_without_circuit_noise():
    assert model.bit_error_rate(0.5, 0.15, 0.0) == pytest.approx(ERROR_RATE_AT_HALF, rel=1e-3)
    assert model.miss_probability(0.5, 0.15) == pytest.approx(ERROR_RATE_AT_HALF, rel=1e-3)
    assert model.false_count_probability(0.5, 0.15) == pytest.approx(ERROR_RATE_AT_HALF, rel=1e-3)


def test_read_noise_doubled_is_caught():
    assert model.bit_error_rate(0.5, 0.30, 0.0) == pytest.approx(0.04779, rel=1e-3)


def test_miss_and_false_count_not_swapped():
    # a high threshold misses photoelectrons more often than noise alone crosses it
    assert model.miss_probability(0.7, 0.15) == pytest.approx(0.02275, rel=1e-3)
    assert model.false_count_probability(0.7, 0.15) == pytest.approx(1.531e-6, rel=1e-2)


def test_threshold_known_answer():
    # 21 mV * 10 / 500 = 0.42 mV, then (0.2 + 1.0) / 16 = 0.075 mV
    assert model.threshold_mv(21.0, 10.0, 500.0, 16.0, -1.0, 0.2) == pytest.approx(0.495, abs=1e-9)


def test_later_column_step_raises_reference_term():
    # 20 ns of a 200 ns window lost: 0.42 mV * 200 / 180 = 0.4667 mV, plus 0.075 mV
    assert model.threshold_mv(21.0, 10.0, 500.0, 16.0, -1.0, 0.2, 20.0, 200.0) == pytest.approx(0.54167, abs=1e-5)
    predicted = model.predict(dict(BLOCKS, column_arrival_ns=20.0))
    assert predicted["model_reference_mv"] == pytest.approx(0.46667, abs=1e-5)
    with pytest.raises(model.ModelError):
        model.predict(dict(BLOCKS, column_arrival_ns=200.0))


def test_gain_doubled_is_caught():
    assert model.threshold_mv(21.0, 10.0, 500.0, 32.0, -1.0, 0.2) == pytest.approx(0.4575, abs=1e-9)


def test_offset_sign():
    # out above outr at zero step brings the decision forward
    assert model.threshold_mv(21.0, 10.0, 500.0, 16.0, 1.6, 0.0) == pytest.approx(0.32, abs=1e-9)
    assert model.threshold_mv(21.0, 10.0, 500.0, 16.0, 0.0, 1.6) == pytest.approx(0.52, abs=1e-9)


def test_noise_and_spread_add_in_quadrature():
    assert model.input_noise_mv([60.0, 80.0]) == pytest.approx(0.1)
    assert model.threshold_sigma_mv([0.3, 0.4]) == pytest.approx(0.5)


def test_population_without_spread_is_one_column():
    single = model.bit_error_rate(0.55, 0.15, 0.1)
    assert model.population_bit_error_rate(0.55, 0.0, 0.15, 0.1) == pytest.approx(single)
    assert model.population_bit_error_rate(0.55, 0.3, 0.15, 0.1) > 10 * single


def test_predict_from_blocks():
    predicted = model.predict(BLOCKS)
    assert predicted["model_threshold_mv"] == pytest.approx(0.495, abs=1e-9)
    noise = math.sqrt(60 ** 2 + 60 ** 2 + 30 ** 2 + 10 ** 2) * 1e-3
    assert predicted["model_noise_mv"] == pytest.approx(noise)
    assert predicted["ber_percent"] == pytest.approx(100 * model.bit_error_rate(0.495, 0.15, noise))


@pytest.mark.parametrize("name", model.BLOCK_FIGURES)
def test_missing_block_figure_fails(name):
    values = dict(BLOCKS)
    del values[name]
    with pytest.raises(model.ModelError):
        model.predict(values)


@pytest.mark.parametrize("value", ["", "0.2.1", "nan", None])
def test_garbled_block_figure_fails(value):
    values = dict(BLOCKS, latch_offset_mv=value)
    with pytest.raises(model.ModelError):
        model.predict(values)


def test_negative_gain_fails():
    with pytest.raises(model.ModelError):
        model.predict(dict(BLOCKS, gain=-16.0))


NETLIST = """\
.subckt cta top ref in_p out vss
X0 in_p top sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X1 in_p ref sky130_fd_pr__cap_mim_m3_1 l=2.1 w=2.1
X2 out vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw1 in_p ref 1e-15
Cw2 ref in_p 0.5e-15
Cw3 out in_p 2e-15
.ends
.subckt other in_p ref
X9 in_p ref sky130_fd_pr__cap_mim_m3_1 l=20 w=20
.ends
"""


def test_coupling_from_netlist():
    # 2 fF/um2 on each side grown by 0.15 um: 2 * 2.25 * 2.25 fF, plus 1.5 fF of wiring
    assert coupling(NETLIST, "cta", "in_p", "ref", "typ") == pytest.approx(11.625e-15)
    assert coupling(NETLIST, "cta", "in_p", "top", "typ") == pytest.approx(2 * 11.15 ** 2 * 1e-15)
    assert node_load(NETLIST, "cta", "out", "typ") == pytest.approx((2 * 3.15 ** 2 + 2) * 1e-15)


def test_records_read_a_model_run(tmp_path):
    from hatchreadout.records import read_figures

    log = tmp_path / "command.log"
    lines = ["SIGNOFF_CORNER=tt", "threshold_error_mv = 0.05", "model_threshold_mv = 0.5", "model_noise_mv = 0.1"]
    lines += [f"{name} = {value}" for name, value in BLOCKS.items()]
    log.write_text("\n".join(lines) + "\n")
    assert read_figures(log)["model_threshold_mv"] == 0.5

    log.write_text("\n".join(lines + ["model bench failed: no latch offset"]) + "\n")
    with pytest.raises(Exception, match="unreadable line"):
        read_figures(log)
    log.write_text("\n".join(line for line in lines if not line.startswith("gain")) + "\n")
    with pytest.raises(model.ModelError):
        read_figures(log)
    with pytest.raises(Exception, match="missing"):
        read_figures(tmp_path / "absent.log")


def _arrival_waves(tau):
    from hatchreadout.conversions import Conversion
    from hatchreadout.waveforms import Waveforms

    time = np.linspace(0, 1e-6, 100001)
    transfer, strobe = 300e-9, 500e-9
    rise = np.where(time < transfer, 0.0, 1.0 if tau == 0 else 1 - np.exp(-(time - transfer) / max(tau, 1e-12)))
    waves = Waveforms(time, {"top": 1.0 - 1e-3 * rise})
    step = Conversion(transfer=transfer, release=275e-9, strobe=strobe, end=540e-9, reset_end=200e-9,
                      valid=True, decision=1, step_mv=-1.0)
    return waves, step


def test_column_arrival_known_answer():
    from hatchreadout.model_bench import column_arrival

    waves, step = _arrival_waves(20e-9)
    arrival, window = column_arrival(waves, [step])
    assert arrival == pytest.approx(20.0, rel=0.01)
    assert window == pytest.approx(198.0, rel=1e-6)
    waves, step = _arrival_waves(0)
    # within half of the 0.25 ns integration grid
    assert column_arrival(waves, [step])[0] == pytest.approx(0.0, abs=0.13)


def test_column_arrival_needs_a_step():
    from dataclasses import replace

    from hatchreadout.model_bench import column_arrival
    from hatchreadout.waveforms import MeasurementError

    waves, step = _arrival_waves(20e-9)
    with pytest.raises(MeasurementError, match="no conversion with a column step"):
        column_arrival(waves, [replace(step, step_mv=0.05)])
