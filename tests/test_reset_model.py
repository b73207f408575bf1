import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
spec = importlib.util.spec_from_file_location("reset_model", ROOT / "bench/block/reset_model.py")
reset_model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset_model)


def test_sizes_read_from_the_netlist():
    netlist = (CASES / "reset_sources.spice").read_text()
    assert reset_model.device_size(netlist, "source_a") == (96.0, 2.0, 8)
    assert reset_model.device_size(netlist, "sink_b") == (8.0, 8.0, 8)


def test_missing_instance_fails():
    netlist = (CASES / "reset_sources.spice").read_text()
    with pytest.raises(ValueError, match="Xsource_a_replica"):
        reset_model.device_size(netlist, "source_a_replica")


def test_instance_without_length_fails():
    with pytest.raises(ValueError, match="no W or L"):
        reset_model.device_size("Xsink_b sink_b vbn_gate vss vss sky130_fd_pr__nfet_01v8 W=8 nf=8\n", "sink_b")


def test_kit_sigma_of_the_sources():
    assert reset_model.vth_sigma_mv("pfet", 96, 2, 5.856) == pytest.approx(0.4226, abs=1e-4)
    # the nfet's short and narrow factors are small at this size
    assert reset_model.vth_sigma_mv("nfet", 8, 8, 3.356) == pytest.approx(0.4176, abs=1e-4)
