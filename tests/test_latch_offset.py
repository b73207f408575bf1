import importlib.util
import re
from pathlib import Path

import numpy as np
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


CASES = Path(__file__).resolve().parent / "cases"


def test_column_common_from_last_whole_conversion():
    offsets, common = latch_offset.column_common(CASES / "latch_column.dat")
    assert offsets[0] == 0.0 and offsets[-1] < latch_offset.PERIOD
    assert common[0] == pytest.approx(0.749, abs=1e-6)
    assert float(np.interp(425e-9, offsets, common)) == pytest.approx(0.7915, abs=1e-6)


def test_column_without_outr_fails(tmp_path):
    path = tmp_path / "column.dat"
    path.write_text("time strobe out\n0 0 0.7\n1e-9 1.8 0.7\n2e-9 0 0.7\n")
    with pytest.raises(latch_offset.OffsetError):
        latch_offset.column_common(path)


def test_column_garbled_fails(tmp_path):
    path = tmp_path / "column.dat"
    path.write_text("time strobe out outr\n0 0 0.7 0.7\n1e-9 zz 0.7 0.7\n2e-9 0 0.7 0.7\n")
    with pytest.raises(latch_offset.OffsetError):
        latch_offset.column_common(path)


def test_column_without_whole_conversion_fails(tmp_path):
    lines = ["time strobe out outr"] + [f"{k * 1e-8:g} {1.8 if k == 5 else 0} 0.7 0.7" for k in range(20)]
    path = tmp_path / "column.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(latch_offset.OffsetError):
        latch_offset.column_common(path)


def test_column_deck_drives_the_bisected_difference_after_one_decision(tmp_path):
    offsets, common = latch_offset.column_common(CASES / "latch_column.dat")
    deck = tmp_path / "deck.sp"
    latch_offset.write_deck(deck, "ss_cold", 2, 1, 0.025, 8, 0.75, column=(offsets, common), load_ff=96.0)
    text = deck.read_text()
    # inp - inn = the bisected source difference plus the previous conversion's difference
    assert "Einp0 inp_source0 inp_middle0 previous 0 0.5" in text
    assert "Einn0 inn_middle0 inn_source0 previous 0 0.5" in text
    assert "Vprevious previous 0 pwl(0n 0.02 499n 0.02 500n 0)" in text
    assert "Cinp1 inp1 0 96f" in text
    assert "pulse(0 1.62 425n 1n 1n 74n 500n)" in text
    assert re.search(r"tran 0\.5n 990n", text)
    assert "0n 0.749 " in text and "925n 0.7915" in text
