import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "bench/block/latch_offset.py"
spec = importlib.util.spec_from_file_location("latch_offset", SCRIPT)
latch_offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(latch_offset)


def log(values):
    return "".join(f"offset_mv{k} = {value}\n" for k, value in enumerate(values))


def test_sigma_and_mean_known():
    values = [2.0 + (3.0 if k % 2 else -3.0) for k in range(30)]
    lines, unbracketed = latch_offset.summarize(log(values), 30, 25.0, 10)
    figures = dict(lines)
    assert figures["offset_mean_mv"] == pytest.approx(2.0)
    assert figures["offset_sigma_mv"] == pytest.approx(3.0 * (30 / 29) ** 0.5)
    assert unbracketed == 0


def test_sample_at_range_edge_is_unbracketed():
    values = [0.5, -0.5, 24.98, -24.98]
    _, unbracketed = latch_offset.summarize(log(values), 4, 25.0, 10)
    assert unbracketed == 2


def test_missing_sample_fails():
    with pytest.raises(latch_offset.OffsetError):
        latch_offset.summarize(log([1.0, 2.0]), 3, 25.0, 10)


def test_garbled_value_fails():
    with pytest.raises(latch_offset.OffsetError):
        latch_offset.summarize("offset_mv0 = 1.0\noffset_mv1 = nan(x\n", 2, 25.0, 10)


def test_empty_log_fails():
    with pytest.raises(latch_offset.OffsetError):
        latch_offset.summarize("", 30, 25.0, 10)
