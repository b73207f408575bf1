import importlib.util
import re
from pathlib import Path

import pytest

from hatchreadout.waveforms import MeasurementError, Waveforms, read

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SCRIPT = ROOT / "bench/block/cta_shares.py"
spec = importlib.util.spec_from_file_location("cta_shares", SCRIPT)
cta_shares = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cta_shares)


class Recording(Waveforms):
    """Waveforms that note every signal the measurement asks for."""

    def __init__(self, waves):
        super().__init__(waves.time, waves.signals)
        self.asked = set()

    def __getitem__(self, name):
        self.asked.add(name)
        return super().__getitem__(name)


def test_saved_signals_cover_what_the_measurement_reads():
    waves = Recording(read(CASES / "column_correct.dat"))
    cta_shares.measure(waves, 1.8)
    assert waves.asked
    assert waves.asked <= set(cta_shares.SIGNALS), waves.asked - set(cta_shares.SIGNALS)


def test_deck_writes_every_signal(tmp_path):
    shifts = [("shift_cta_xmp", 1e-3, "cta.xmp", "V")]
    cta_shares.write_deck(tmp_path, "ss_cold", "high", shifts, [{}, {"shift_cta_xmp": 1e-3}], 1e-6)
    deck = (tmp_path / "deck.sp").read_text()
    written = re.findall(r"^wrdata \S+ (.*)$", deck, re.M)
    assert len(written) == 2
    assert all(tuple(line.split()) == cta_shares.SIGNALS for line in written)


def test_deck_takes_the_corner_passives(tmp_path):
    cta_shares.write_deck(tmp_path, "ss_cold", "high", [], [{}], 1e-6)
    deck = (tmp_path / "deck.sp").read_text()
    assert "parameters_res_high.spice" in deck and "parameters_cap_high.spice" in deck
    assert "res_high__cap_high.spice" in deck and "parameters_fet_ss.spice" in deck
    assert ".param MC_MM_SWITCH=0" in deck


def test_gain_and_threshold_known():
    # the case has out - outr = 40 mV per mV of column fall, crossing zero at a fall of 0.5 mV
    gain, offset = cta_shares.threshold(CASES / "column_correct.dat", 1.8)
    assert gain == pytest.approx(40.0, rel=0.01)
    assert offset == pytest.approx(0.5, abs=0.01)


def test_missing_precharge_fails(tmp_path):
    lines = (CASES / "column_correct.dat").read_text().splitlines()
    column = lines[0].split().index("precharge")
    stripped = [" ".join(word for index, word in enumerate(line.split()) if index != column) for line in lines]
    path = tmp_path / "no_precharge.dat"
    path.write_text("\n".join(stripped) + "\n")
    with pytest.raises(MeasurementError, match="precharge"):
        cta_shares.threshold(path, 1.8)


def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        cta_shares.threshold(CASES / "garbled.dat", 1.8)


def test_instrument_shifts_gate_and_skips_dummy():
    netlist = ("X16 source_a bias vdd vdd sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=1\n"
               "X1 b vss sky130_fd_pr__cap_mim_m3_1 l=11 w=11\n"
               "X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=11 w=11\n")
    schematic = ("xsource_a source_a bias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=48 nf=4 mult=1 m=1\n"
                 "xct_b b vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=14 m=14\n")
    text, shifts = cta_shares.instrument("cta", netlist, 2.0, cta_shares.schematic_names(schematic))
    assert "X16 source_a bias__x16 vdd vdd" in text
    assert "vshift_x16 bias__x16 bias dc {shift_cta_x16}" in text
    assert [shift[0] for shift in shifts] == ["shift_cta_x16", "shift_cta_x1"]

    # three kit sigmas: 5.856 mV um over sqrt(12 um2), and 0.47 % um over 11 um of 242 fF
    assert shifts[0][1] == pytest.approx(3 * 5.856e-3 / 12 ** 0.5)
    assert shifts[1][1] == pytest.approx(3 * 0.0047 / 11 * 242e-15)
    assert shifts[0][2].endswith("xsource_a") and shifts[1][2].endswith("xct_b")
    assert cta_shares.owner(shifts[0][2]) == "cta.xsource_a"


def test_nfet_sigma_has_size_factors():
    # a 1 um x 0.15 um nfet: 3.356 mV um / sqrt(0.15) times 1.419 x 1.21 x 1.372
    assert cta_shares.vth_sigma_mv("nfet", 1, 0.15) == pytest.approx(20.42, rel=0.01)


def test_replay_deck_adds_out_and_outr():
    deck = "title\n.control\nrun\nwrdata threshold.dat strobe dout col\n.endc\n.end\n"
    replayed = cta_shares.replay_deck(deck)
    assert "let out = v(xcolumn.out)" in replayed
    assert "wrdata threshold.dat strobe dout col out outr" in replayed
    assert replayed.startswith("title\n")


def test_replay_deck_without_wrdata_fails():
    with pytest.raises(MeasurementError):
        cta_shares.replay_deck("title\n.control\nrun\n.endc\n.end\n")


def test_passives_split(tmp_path):
    assert cta_shares.split_passives("high") == ("high", "high")
    assert cta_shares.split_passives("high,nom") == ("high", "nom")
    with pytest.raises(ValueError):
        cta_shares.split_passives("hot")
    cta_shares.write_deck(tmp_path, "ss_cold", "nom,high", [], [{}], 1e-6)
    deck = (tmp_path / "deck.sp").read_text()
    assert "parameters_res_nom.spice" in deck and "parameters_cap_high.spice" in deck


def test_probe_deck_names_each_cell_own_device():
    cells = (".subckt cta a b\nX2 a b a a sky130_fd_pr__pfet_01v8 w=1 l=1\nX3 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n"
             ".ends cta\n.subckt latch a b\nX2 a b a a sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends latch\n")
    shifts = [("shift_cta_x2", 1e-3, "", "V"), ("shift_cta_x3", 1e-17, "", "F"), ("shift_latch_x2", 1e-3, "", "V")]
    deck = cta_shares.probe_deck("title\n.control\nrun\n.endc\n.end\n", cells, shifts)
    assert "print @m.xcolumn.xcta.x2.msky130_fd_pr__pfet_01v8[delvto]" in deck
    assert "print @c.xcolumn.xcta.x3.c1[capacitance]" in deck
    assert "print @m.xcolumn.xlatch.x2.msky130_fd_pr__nfet_01v8[delvto]" in deck
    assert "\nrun\n" not in deck


def test_probe_log_read_and_missing_draw_fails():
    shifts = [("shift_cta_x16", 1e-3, "", "V")]
    log = "@m.xcolumn.xcta.x16.msky130_fd_pr__pfet_01v8[delvto] = -1.307322063e-02\n"
    assert cta_shares.read_probe(log, shifts) == {"shift_cta_x16": pytest.approx(-0.01307322063)}
    with pytest.raises(MeasurementError):
        cta_shares.read_probe("", shifts)


def test_quieted_switches_off_one_cell():
    cells = ".subckt cta a b\nX1 a b a a sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends cta\n.subckt latch a b\n.ends latch\n"
    quiet = cta_shares.quieted(cells, ["latch"])
    assert ".subckt latch a b\n.param MC_MM_SWITCH=0\n" in quiet
    assert ".subckt cta a b\nX1" in quiet
    with pytest.raises(MeasurementError):
        cta_shares.quieted(cells, ["sink"])


def test_swapped_latch_replaces_only_the_latch():
    cells = (".subckt cta a b\nX2 a b a a sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends cta\n"
             "* latch, extracted by Magic\n.subckt latch inp inn strobe dout vdd vss\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n"
             ".ends latch\n.subckt sink col\nR1 col 0 1\n.ends sink\n")
    latch = "** sch_path: latch.sch\n.subckt latch inp inn strobe dout vdd vss\nXMSN1 inp s p vss sky130_fd_pr__nfet_01v8 W=1.1\n.ends\n"
    swapped = cta_shares.swapped(cells, latch)
    assert "XMSN1 inp s p vss" in swapped
    assert "X0 a b c d" not in swapped
    assert ".subckt cta a b\nX2 a b a a" in swapped and ".subckt sink col\nR1 col 0 1\n.ends sink" in swapped
    assert swapped.count(".subckt latch ") == 1


def test_swapped_without_a_latch_fails():
    with pytest.raises(MeasurementError):
        cta_shares.swapped(".subckt cta a b\n.ends cta\n", ".subckt latch a\n.ends\n")
    with pytest.raises(MeasurementError):
        cta_shares.swapped(".subckt latch a\n.ends latch\n", ".subckt cta a b\n.ends cta\n")
