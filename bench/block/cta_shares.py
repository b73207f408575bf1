#!/usr/bin/env python3
"""Threshold share of each device of the cta and the latch: python3 bench/block/cta_shares.py tt

Each MOSFET is shifted by a source in series with its gate and each MIM capacitor by a capacitor
in parallel, three kit sigmas either way, and the threshold is read from out - outr.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hatchreadout import conversions as conv  # noqa: E402
from hatchreadout import threshold as search  # noqa: E402
from hatchreadout.waveforms import MeasurementError, read  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# process, vdd, temperature and passives, as signoff's corners
CORNERS = {"tt": ("tt", 1.8, 27, "nom"), "ss_cold": ("ss", 1.62, -20, "high"), "ff_hot": ("ff", 1.98, 85, "low")}
RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}

SCHEMATICS = {"cta": ROOT / "build/xschem/cta.spice", "latch": ROOT / "build/xschem/latch.spice"}
EXTRACTED = {"cta": ROOT / "build/extracted/cta.spice", "latch": ROOT / "build/extracted/latch.spice"}
OTHERS = [ROOT / "build/xschem/sink.spice", ROOT / "build/xschem/sampler.spice"]

# every signal that measure() reads, checked by tests/test_cta_shares.py
SIGNALS = ("strobe", "transfer", "precharge", "reset", "valid", "dout", "col", "out", "outr")

# per-device vth sigma of the kit, mV um (models_global), and the MIM's, % um
NFET_MV_UM, PFET_MV_UM, MIM_PCT_UM = 3.356, 5.856, 0.47
MIM_FF_PER_UM2 = {"nom": 2.0, "high": 2.23, "low": 1.78}


def sizes(line):
    return {key.lower(): float(value) for key, value in re.findall(r"\b(\w+)=([\d.eE+-]+)", line)}


def vth_sigma_mv(kind, width, length, mult=1):
    """The kit's per-instance sigma, with the nfet's size factors on the total width."""
    if kind == "nfet":
        factor = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
        return NFET_MV_UM * factor / math.sqrt(width * length * mult)
    return PFET_MV_UM / math.sqrt(width * length * mult)


def devices(text):
    """(name, kind, nets, size) of every MOSFET and MIM capacitor in a netlist."""
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        if "fet_01v8" in model:
            found.append((words[0].lower(), "nfet" if "nfet" in model else "pfet", tuple(words[1:5]), sizes(line)))
        elif "cap_mim_m3_1" in model:
            found.append((words[0].lower(), "mim", tuple(words[1:3]), sizes(line)))
    return found


def signature(kind, nets, size):
    if kind == "mim":
        return kind, frozenset(nets), size["w"], size["l"]
    drain, gate, source, body = nets
    return kind, gate, body, frozenset((drain, source)), size["l"]


def schematic_names(schematic_text):
    """Schematic device names by the nets and sizes that an extracted finger or unit shares with them."""
    names = defaultdict(list)
    for name, kind, nets, size in devices(schematic_text):
        names[signature(kind, nets, size)].append(name)
    return names


def label(cell, name, kind, nets, size, names):
    """cell.name for a schematic device; an extracted one also gets its nets and its schematic device."""
    if names is None:
        return f"{cell}.{name}"
    match = names.get(signature(kind, nets, size), [])
    owner = match[0] if len(match) == 1 else "?" if not match else "|".join(match)
    return f"{cell}.{name} {kind} {'/'.join(nets[:3] if kind != 'mim' else nets)} {owner}"


def instrument(cell, text, density, names=None):
    """The cell's netlist with a shift on every device, and the list of (parameter, 3 sigma, label, unit)."""
    lines, shifts = [], []
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        name = words[0].lower() if words else ""
        if "fet_01v8" in model:
            size = sizes(line)
            kind = "nfet" if "nfet" in model else "pfet"
            parameter = f"shift_{cell}_{name}"
            nets = tuple(words[1:5])
            gate = words[2]
            words[2] = f"{gate}__{name}"
            lines.append(" ".join(words))
            lines.append(f"vshift_{name} {gate}__{name} {gate} dc {{{parameter}}}")
            sigma = vth_sigma_mv(kind, size["w"], size["l"], size.get("m", 1))
            shifts.append((parameter, 3e-3 * sigma, label(cell, name, kind, nets, size, names), "V"))
        elif "cap_mim_m3_1" in model and words[1] != words[2]:
            size = sizes(line)
            area = size["w"] * size["l"] * size.get("m", 1)
            parameter = f"shift_{cell}_{name}"
            lines.append(line)
            lines.append(f"cshift_{name} {words[1]} {words[2]} {{{parameter}}}")
            capacitance = density * area * 1e-15
            shifts.append((parameter, 3 * MIM_PCT_UM / 100 / math.sqrt(area) * capacitance,
                           label(cell, name, "mim", tuple(words[1:3]), size, names), "F"))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n", shifts


def split_passives(passives):
    """Resistor and capacitor corners from "high" or "high,nom"."""
    parts = passives.split(",")
    if len(parts) not in (1, 2) or any(part not in RESCAP for part in parts):
        raise ValueError(f"passives {passives!r}: one or two of {', '.join(sorted(RESCAP))}")
    return parts[0], parts[-1]


def header(corner, passives):
    """The kit's models as signoff loads them for a corner, mismatch off."""
    process, vdd, temp, _ = CORNERS[corner]
    resistors, capacitors = split_passives(passives)
    continuous = KIT / "continuous"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {continuous}/parameters_fet_{process}.spice",
             f".include {continuous}/parameters_res_{resistors}.spice",
             f".include {continuous}/parameters_cap_{capacitors}.spice"]
    lines += [f".include {continuous}/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    # the legacy sheet values follow the resistors where the two corners differ
    legacy = RESCAP[resistors]
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/{legacy}.spice", f".include {KIT}/rescap/{legacy}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}", ".option num_threads=1"]
    return lines


def write_deck(folder, corner, passives, shifts, runs, stop):
    """runs holds one {parameter: value} per transient; every other shift stays at zero."""
    sequencer = (ROOT / "spice/sequencer.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "sequencer.spice").write_text(sequencer)
    lines = [f"threshold shares at {corner}"] + header(corner, passives)
    lines += [f".param {parameter}=0" for parameter, _, _, _ in shifts]
    lines += [f".include {folder / 'cells.spice'}", f".include {ROOT / 'spice/column.spice'}",
              f".include {ROOT / 'spice/jot.spice'}", f".include {ROOT / 'spice/sources.spice'}",
              f".include {folder / 'sequencer.spice'}", f".include {ROOT / 'spice/testbench.spice'}",
              f".include {ROOT / 'build/bench/noise_stimulus.spice'}", "", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=8"]
    for index, values in enumerate(runs):
        lines += [f"alterparam {parameter}={value:.6g}" for parameter, value in values.items()]
        if values:
            lines += ["reset"]
        lines += [f"tran 0.5n {stop:.6g}", "let out = v(xcolumn.out)", "let outr = v(xcolumn.outr)",
                  f"wrdata {folder / f'run{index:03d}.dat'} {' '.join(SIGNALS)}", "destroy all"]
        lines += [f"alterparam {parameter}=0" for parameter in values]
    lines += [".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")


def measure(waves, vdd):
    """Gain of out - outr per mV of column fall, and the fall where out - outr crosses zero, in mV."""
    found = conv.valid(conv.find(waves, vdd))
    if len(found) < 2:
        raise MeasurementError(f"{len(found)} valid conversions, at least two needed")
    falls = -conv.as_array(found, "step_mv")
    if np.ptp(falls) < 0.5:
        raise MeasurementError("the column steps span less than 0.5 mV")
    return conv.transfer_gain(conv.output_differences(waves, found), found)


def threshold(path, vdd):
    return measure(read(path, SIGNALS), vdd)


def simulate(folders, jobs):
    def one(folder):
        result = subprocess.run(["ngspice", "-b", str(folder / "deck.sp")], capture_output=True, text=True,
                                cwd=folder)
        (folder / "ngspice.log").write_text(result.stdout + result.stderr)
        return result.returncode

    with ThreadPoolExecutor(jobs) as pool:
        codes = list(pool.map(one, folders))
    if any(codes):
        sys.exit(f"ngspice failed in {[str(f) for f, c in zip(folders, codes) if c]}")


def run_all(base, corner, passives, netlists, shifts, runs, jobs, simulated=True):
    """Results of every run, in the order given; simulated=False reads the runs of an earlier call."""
    stimulus = (ROOT / "build/bench/noise_stimulus.spice").read_text()
    stop = float(re.search(r"\.param stop_time=([\d.eE+-]+)", stimulus).group(1))
    indices = list(range(len(runs)))
    chunks = [indices[job::jobs] for job in range(jobs)]
    folders = []
    for job, chunk in enumerate(chunks):
        folder = base / f"job{job}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text("\n".join(netlists))
        write_deck(folder, corner, passives, shifts, [runs[index] for index in chunk], stop)
        folders.append(folder)
    if simulated:
        simulate(folders, jobs)
    vdd = CORNERS[corner][1]
    results = [None] * len(runs)
    for folder, chunk in zip(folders, chunks):
        for position, index in enumerate(chunk):
            results[index] = threshold(folder / f"run{position:03d}.dat", vdd)
    return results


def cell_netlists(drawn, passives):
    """Instrumented netlists of the cta and the latch, and their shifts."""
    netlists, shifts = [], []
    for cell in ("cta", "latch"):
        path = (EXTRACTED if drawn else SCHEMATICS)[cell]
        if not path.is_file():
            sys.exit(f"no netlist {path}" + (f" (signoff extract signoff/{cell}.toml {cell})" if drawn else ""))
        names = schematic_names(SCHEMATICS[cell].read_text()) if drawn else None
        text, cell_shifts = instrument(cell, path.read_text(), MIM_FF_PER_UM2[split_passives(passives)[1]], names)
        netlists.append(text)
        shifts += cell_shifts
    netlists += [path.read_text() for path in OTHERS]
    return netlists, shifts


def owner(label_text):
    """The schematic device that a label names, for the sums over fingers and units."""
    words = label_text.split()
    cell = words[0].split(".")[0]
    return f"{cell}.{words[-1]}" if len(words) > 1 else words[0]


def shares(arguments, base, corner, passives, netlists, shifts):
    chosen = [shift for shift in shifts if re.search(arguments.only, shift[2])]
    runs = [{}] + [{parameter: sign * value} for parameter, value, _, _ in chosen for sign in (1, -1)]
    results = run_all(base, corner, passives, netlists, shifts, runs, arguments.jobs, not arguments.no_run)
    gain, nominal = results[0]
    print(f"corner {corner}, {'extracted' if arguments.drawn else 'schematic'} cta and latch, "
          f"passives {passives}: gain {gain:.3f} mV/mV, threshold {nominal:.4f} mV")
    print(f"{'device':60s} {'3 sigma':>12s} {'share uV':>9s}")
    rows, groups, table = [], defaultdict(float), ["parameter,label,unit,three_sigma,plus_mv,minus_mv"]
    for index, (parameter, value, label_text, unit) in enumerate(chosen):
        plus, minus = results[1 + 2 * index][1], results[2 + 2 * index][1]
        table.append(f"{parameter},{label_text},{unit},{value:.6g},{plus:.6f},{minus:.6f}")
        share = abs(plus - minus) / 6
        amount = f"{1e3 * value:.2f} mV" if unit == "V" else f"{1e15 * value:.3f} fF"
        rows.append((share, label_text, amount))
        groups[owner(label_text)] += share ** 2
    for share, label_text, amount in sorted(rows, reverse=True):
        print(f"{label_text:60s} {amount:>12s} {1e3 * share:9.2f}")
    if arguments.drawn:
        print("by schematic device, quadrature over its fingers and units:")
        for name, total in sorted(groups.items(), key=lambda item: -item[1]):
            print(f"  {name:40s} {1e3 * math.sqrt(total):9.2f}")
    print(f"quadrature sum {1e3 * math.sqrt(sum(share ** 2 for share, _, _ in rows)):.2f} uV")
    (base / "shares.csv").write_text("\n".join(table) + "\n")


def draws(arguments, base, corner, passives, netlists, shifts):
    """Every device shifted at once by its own seeded Gaussian draw of one kit sigma."""
    generator = np.random.default_rng(arguments.seed)
    runs = [{}] + [{parameter: value / 3 * generator.standard_normal() for parameter, value, _, _ in shifts}
                   for _ in range(arguments.samples)]
    results = run_all(base, corner, passives, netlists, shifts, runs, arguments.jobs, not arguments.no_run)
    nominal = results[0][1]
    values = np.array([offset for _, offset in results[1:]])
    for sample, offset in enumerate(values, start=1):
        print(f"sample {sample:3d} threshold {offset:.4f} mV")
    print(f"corner {corner}, {len(values)} draws, seed {arguments.seed}: nominal {nominal:.4f} mV, "
          f"mean {values.mean():.4f} mV, sigma {values.std(ddof=1):.4f} mV")


def replay_deck(text, extra=()):
    """A signoff threshold deck that also writes out and outr; the netlist and its draws are unchanged."""
    pattern = r"^wrdata threshold\.dat (.*)$"
    if not re.search(pattern, text, re.M):
        raise MeasurementError("no wrdata threshold.dat line in the deck")
    saved = " ".join(f"v({node})" for node in extra)
    return re.sub(pattern, lambda found: "let out = v(xcolumn.out)\nlet outr = v(xcolumn.outr)\n"
                  f"wrdata threshold.dat {found.group(1)} out outr {saved}".rstrip(), text, count=1, flags=re.M)


def quieted(cells, quiet):
    """The cells' netlist with the kit's mismatch switched off inside the named subcircuits.

    The draws are still made, so every other device keeps the draw that it had in the sample.
    """
    for cell in quiet:
        pattern = rf"^(\.subckt {cell} .*)$"
        if not re.search(pattern, cells, re.M):
            raise MeasurementError(f"no subcircuit {cell} in the cells")
        cells = re.sub(pattern, r"\1\n.param MC_MM_SWITCH=0", cells, count=1, flags=re.M)
    return cells


def swapped(cells, latch):
    """The cells' netlist with its latch subcircuit replaced by another netlist's."""
    pattern = r"^\.subckt latch .*?^\.ends( latch)?[ \t]*$"
    found = re.search(pattern, latch, re.S | re.M | re.I)
    if not found:
        raise MeasurementError("no latch subcircuit in the replacement netlist")
    if not re.search(pattern, cells, re.S | re.M | re.I):
        raise MeasurementError("no latch subcircuit in the cells")
    return re.sub(pattern, lambda _: found.group(0), cells, count=1, flags=re.S | re.M | re.I)


def replay(arguments):
    """Reruns the threshold testbench's own decks under a signoff sim folder with out and outr saved."""
    source = Path(arguments.replay)
    samples = sorted(source.glob("spec/threshold/*/run.sp"), key=lambda path: path.parent.name)
    samples = [deck for deck in samples if re.search(arguments.only, deck.parent.name)]
    if not samples:
        sys.exit(f"no threshold runs under {source}")
    init = source / "spice/.spiceinit"
    quiet = [cell for cell in arguments.quiet.split(",") if cell]
    latch = Path(arguments.latch).read_text() if arguments.latch else None
    name = source.name + "".join(f"_{cell}_quiet" for cell in quiet) + (f"_{Path(arguments.latch).stem}" if latch else "")
    base = ROOT / "build/shares/replay" / name
    folders = []
    for deck in samples:
        folder = base / deck.parent.name
        folder.mkdir(parents=True, exist_ok=True)
        cells = (deck.parent / "cells.spice").read_text()
        if latch:
            cells = swapped(cells, latch)
        (folder / "cells.spice").write_text(quieted(cells, quiet))
        if init.is_file():
            shutil.copy(init, folder / ".spiceinit")
        (folder / "deck.sp").write_text(replay_deck(deck.read_text(), [node for node in arguments.save.split(",") if node]))
        folders.append(folder)
    if not arguments.no_run:
        simulate(folders, arguments.jobs)
    rows = []
    for folder in folders:
        vdd = float(re.search(r"^\.param vdd=([\d.]+)", (folder / "deck.sp").read_text(), re.M).group(1))
        found = search.measure(folder / "threshold.dat", vdd)
        gain, zero = threshold(folder / "threshold.dat", vdd)
        rows.append((folder.name, dict(found)["threshold_mv"], zero, gain))
    print(f"{'run':24s} {'search mV':>10s} {'out-outr mV':>12s} {'gain':>7s} {'difference':>10s}")
    for name, found, zero, gain in rows:
        print(f"{name:24s} {found:10.4f} {zero:12.4f} {gain:7.2f} {found - zero:10.4f}")
    sampled = np.array([row[1:] for row in rows if "_sample_" in row[0]])
    if len(sampled) > 1:
        for column, title in ((0, "search"), (1, "out - outr"), (2, "gain")):
            print(f"{title}: mean {sampled[:, column].mean():.4f}, sigma {sampled[:, column].std(ddof=1):.4f}")
        difference = sampled[:, 0] - sampled[:, 1]
        print(f"search - (out - outr): mean {difference.mean():.4f}, sigma {difference.std(ddof=1):.4f}")


def probe_deck(text, cells, shifts):
    """A signoff threshold deck that prints the kit's draw of every shifted device and stops."""
    lines = [".control", "tran 1n 2n"]
    for parameter, _, _, unit in shifts:
        _, cell, name = parameter.split("_", 2)
        if unit == "V":
            block = re.search(rf"^\.subckt {cell} .*?^\.ends", cells, re.S | re.M | re.I).group(0)
            kind = "nfet" if re.search(rf"^{name} [^\n]*nfet_01v8", block, re.M | re.I) else "pfet"
            lines.append(f"print @m.xcolumn.x{cell}.{name}.msky130_fd_pr__{kind}_01v8[delvto]")
        else:
            lines.append(f"print @c.xcolumn.x{cell}.{name}.c1[capacitance]")
    lines.append(".endc")
    return re.sub(r"^\.control.*?^\.endc", lambda _: "\n".join(lines), text, count=1, flags=re.S | re.M)


def read_probe(log, shifts):
    values = {}
    for parameter, _, _, unit in shifts:
        _, cell, name = parameter.split("_", 2)
        found = re.search(rf"^@[mc]\.xcolumn\.x{cell}\.{name}\.\S+ = (\S+)$", log, re.M | re.I)
        if not found:
            raise MeasurementError(f"no draw printed for {cell}.{name}")
        values[parameter] = float(found.group(1))
    return values


def project(arguments, corner, passives, shifts):
    """Each sample's threshold predicted from the kit's own draws and the slopes of the shares run.

    A gate source of +v acts as a delvto of -v on either kind of MOSFET.
    """
    base = ROOT / "build/shares" / f"{corner}_{'drawn' if arguments.drawn else 'schematic'}_{passives.replace(',', '_')}"
    table = base.with_name(base.name + "_shares") / "shares.csv"
    if not table.is_file():
        sys.exit(f"no {table}: run the shares with the same options first")
    slopes = {}
    for row in table.read_text().splitlines()[1:]:
        parameter, _, _, three_sigma, plus, minus = row.split(",")
        slopes[parameter] = (float(plus) - float(minus)) / (2 * float(three_sigma))
    chosen = [shift for shift in shifts if shift[0] in slopes]
    source = Path(arguments.project)
    samples = sorted(source.glob("spec/threshold/*/run.sp"), key=lambda path: path.parent.name)
    if not samples:
        sys.exit(f"no threshold runs under {source}")
    folders = []
    for deck in samples:
        folder = base.with_name(base.name + "_probe") / deck.parent.name
        folder.mkdir(parents=True, exist_ok=True)
        cells = (deck.parent / "cells.spice").read_text()
        (folder / "cells.spice").write_text(cells)
        init = source / "spice/.spiceinit"
        if init.is_file():
            shutil.copy(init, folder / ".spiceinit")
        (folder / "deck.sp").write_text(probe_deck(deck.read_text(), cells, chosen))
        folders.append(folder)
    if not arguments.no_run:
        simulate(folders, arguments.jobs)
    draws_of = {folder.name: read_probe((folder / "ngspice.log").read_text(), chosen) for folder in folders}
    nominal = next(name for name in draws_of if "_sample_" not in name)
    replayed = {}
    if arguments.replay_table:
        for line in Path(arguments.replay_table).read_text().splitlines():
            words = line.split()
            if len(words) == 5 and words[0] in draws_of:
                replayed[words[0]] = (float(words[1]), float(words[2]))
    print("changes from the nominal run, mV")
    print(f"{'run':24s} {'predicted':>10s} {'search':>10s} {'out-outr':>10s}")
    rows = []
    for name, values in sorted(draws_of.items()):
        if name == nominal:
            continue
        shift = 0.0
        for parameter, _, _, unit in chosen:
            change = values[parameter] - draws_of[nominal][parameter]
            shift += slopes[parameter] * (-change if unit == "V" else change)
        found, zero = np.subtract(replayed.get(name, (math.nan, math.nan)), replayed.get(nominal, (math.nan, math.nan)))
        rows.append((shift, found, zero))
        print(f"{name:24s} {shift:10.4f} {found:10.4f} {zero:10.4f}")
    rows = np.array(rows)
    print(f"predicted: mean {rows[:, 0].mean():.4f} mV, sigma {rows[:, 0].std(ddof=1):.4f} mV")
    for column, title in ((1, "search"), (2, "out - outr")):
        if np.all(np.isfinite(rows[:, column])):
            residual = rows[:, column] - rows[:, 0]
            correlation = np.corrcoef(rows[:, 0], rows[:, column])[0, 1]
            print(f"{title}: mean {rows[:, column].mean():.4f} mV, sigma {rows[:, column].std(ddof=1):.4f} mV, "
                  f"correlation {correlation:.3f}, residual mean {residual.mean():.4f} mV, "
                  f"sigma {residual.std(ddof=1):.4f} mV")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--only", default="", help="regular expression on the device labels or replayed runs")
    parser.add_argument("--drawn", action="store_true", help="extracted cta and latch in place of the schematics")
    parser.add_argument("--passives", help="resistor and capacitor corner, as high or high,nom (default: the corner's)")
    parser.add_argument("--samples", type=int, default=0, help="seeded Gaussian draws of every shift at once")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--replay", help="signoff sim folder of the threshold testbench, rerun with out and outr")
    parser.add_argument("--quiet", default="", help="with --replay, cells whose mismatch is switched off, as cta,latch")
    parser.add_argument("--project", help="signoff sim folder of the threshold testbench, whose draws are probed")
    parser.add_argument("--replay-table", help="with --project, the printed table of the replay of the same folder")
    parser.add_argument("--save", default="", help="with --replay, more nodes to write, as xcolumn.xcta.level_p")
    parser.add_argument("--latch", help="with --replay, a netlist whose latch subcircuit replaces the samples' latch; "
                                        "the draws of the cells after it move")
    parser.add_argument("--no-run", action="store_true", help="read the runs of the last call with the same options")
    arguments = parser.parse_args()
    if arguments.replay:
        replay(arguments)
        return
    if not arguments.corner:
        parser.error("a corner is needed")
    corner = arguments.corner
    passives = arguments.passives or CORNERS[corner][3]
    try:
        split_passives(passives)
    except ValueError as error:
        parser.error(str(error))

    netlists, shifts = cell_netlists(arguments.drawn, passives)
    if arguments.project:
        project(arguments, corner, passives, shifts)
        return
    mode = "draws" if arguments.samples else "shares"
    base = ROOT / "build/shares" / f"{corner}_{'drawn' if arguments.drawn else 'schematic'}_{passives.replace(',', '_')}_{mode}"
    if arguments.samples:
        draws(arguments, base, corner, passives, netlists, shifts)
    else:
        shares(arguments, base, corner, passives, netlists, shifts)


if __name__ == "__main__":
    main()
