"""Block runs that feed the model, and the transistors' threshold to hold it against.

Runs as a signoff command bench: python3 -m hatchreadout.model_bench
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import conversions as conv
from . import model
from . import noise
from .noise import node_load
from . import threshold
from .waveforms import MeasurementError, read

ROOT = Path(__file__).resolve().parents[1]
REFERENCE_SOURCE = re.compile(r"^(xref ref_drive transfer vdd ref_source)\s*$", re.M)
REFERENCE_STEP = re.compile(r"^\.subckt ref_source .*\bvstep=([\d.eE+-]+)", re.M)
TRANSIENT_SIGNALS = ("strobe", "transfer", "precharge", "reset", "valid", "dout", "col", "top", "out", "outr")
LATCH_SPAN_MV = 10.0
LATCH_STEPS = 14


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def compose(bench, folder, header, netlist, testbench=None):
    """A bench deck with the corner's header and cells, $ROOT filled in, and optionally its own testbench."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = (ROOT / bench).read_text().splitlines()
    body = "\n".join(lines[1:])
    if testbench is not None:
        included = ".include $ROOT/spice/testbench.spice"
        if body.count(included) != 1:
            raise MeasurementError(f"{bench} does not include the testbench once")
        body = body.replace(included, f".include {testbench}")

    # the sequencer and search wrappers name their d_cosim libraries through $ROOT too
    for name in ("sequencer.spice", "threshold_search.spice"):
        wrapper = (ROOT / "spice" / name).read_text().replace("$ROOT", str(ROOT))
        (folder / name).write_text(wrapper)
        body = body.replace(f"$ROOT/spice/{name}", str(folder / name))

    body = body.replace("$ROOT", str(ROOT))
    (folder / "run.sp").write_text("\n".join([lines[0], f".include {header}", f".include {netlist}", body]) + "\n")
    return folder


def idle_testbench(folder):
    """The column testbench with the REF step removed."""
    text = (ROOT / "spice/testbench.spice").read_text()
    changed, count = REFERENCE_SOURCE.subn(r"\1 vstep=0", text)
    if count != 1:
        raise MeasurementError("no single REF source in the testbench")
    path = folder / "testbench_idle.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(changed)
    return path


def latch_deck(folder, header, netlist, vdd, common, load_f):
    """Bisection of the latch's input offset, inputs floating on the cta's output load."""
    span = LATCH_SPAN_MV * 1e-3
    lines = [
        "latch offset for the column model",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vcommon common 0 {common:.6g}",
        f"vstrobe strobe_source 0 pwl(0 0 5n 0 6n {vdd})",
        "rstrobe strobe_source strobe 1k",
        "vinp inp_source common dc 0",
        "vinn common inn_source dc 0",
        "rinp inp_source inp 1meg",
        "rinn inn_source inn 1meg",
        f"cinp inp 0 {load_f:.6g}",
        f"cinn inn 0 {load_f:.6g}",
        "cdout dout 0 10f",
        "xlatch inp inn strobe dout vdd vss latch",
        ".control",
        "set num_threads=1",
        f"let low = -{span}",
        f"let high = {span}",
        "let step = 0",
        f"while step lt {LATCH_STEPS}",
        "  let middle = (low + high)/2",
        "  alter vinp dc = middle/2",
        "  alter vinn dc = middle/2",
        "  tran 0.05n 40n",
        f"  if v(dout)[length(time) - 1] gt {vdd / 2}",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "  destroy all",
        "  let step = step + 1",
        "end",
        "let offset = (low + high)/2*1e3",
        'echo "latch_offset_mv = $&offset"',
        ".endc",
        ".end",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    return folder


def simulate(folder):
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed in {folder}")
    return result.stdout


def coupling(netlist, subcircuit, node, other, corner):
    """Capacitance between two nodes of a subcircuit: its MIM capacitors and any extracted wiring."""
    return sum(value for first, second, value, _ in noise.capacitors(netlist, subcircuit, corner)
               if {first, second} == {node, other})


def column_arrival(waves, conversions):
    """Mean time after the transfer at which the column step reaches top, and the window from the transfer
    to the strobe, in ns, over the conversions with a step."""
    delays, windows = [], []
    for conversion in conversions:
        if abs(conversion.step_mv) < 0.5:
            continue
        start, stop = conversion.transfer - conv.EDGE_GUARD, conversion.strobe - conv.EDGE_GUARD
        time = np.linspace(start, stop, 801)
        level = np.interp(time, waves.time, waves["top"])
        reached = (level - level[0]) / (level[-1] - level[0])
        delays.append(np.trapezoid(1 - reached, time) - conv.EDGE_GUARD)
        windows.append(stop - conversion.transfer)
    if not delays:
        raise MeasurementError("no conversion with a column step to time its arrival")
    return 1e9 * float(np.mean(delays)), 1e9 * float(np.mean(windows))


def output_transfer(folder, vdd):
    """Gain and out - outr at zero column step, from a run with the REF step removed."""
    waves = read(folder / "noise_transient.dat", TRANSIENT_SIGNALS)
    found = conv.valid(conv.find(waves, vdd))
    if len(found) < 4:
        raise MeasurementError(f"{len(found)} valid conversions in the idle run, 4 needed")
    falls = -conv.as_array(found, "step_mv")
    if falls.max() - falls.min() < 0.5:
        raise MeasurementError("the idle run has no column step to fit a gain")
    differences = conv.output_differences(waves, found)
    gain, crossing = conv.transfer_gain(differences, found)
    common = sum(waves.at("out", c.strobe - conv.EDGE_GUARD) + waves.at("outr", c.strobe - conv.EDGE_GUARD)
                 for c in found) / (2 * len(found))
    return gain, -gain * crossing, common, column_arrival(waves, found)


def measure(folder, header, netlist_path, vdd, corner):
    netlist = Path(netlist_path).read_text()
    reference_step = REFERENCE_STEP.search((ROOT / "spice/sources.spice").read_text())
    if not reference_step:
        raise MeasurementError("no vstep on the REF source")

    # capacitors of the REF and column paths, both gates
    cref = sum(coupling(netlist, "cta", gate, "ref", corner) for gate in ("in_p", "in_n"))
    cs = sum(coupling(netlist, "cta", gate, "top", corner) for gate in ("in_p", "in_n"))
    if not cref or not cs:
        raise MeasurementError("no cref or cs found in the cta netlist")
    load = (node_load(netlist, "cta", "out", corner) + node_load(netlist, "cta", "outr", corner)) / 2

    # the block runs: column with and without the REF step, and the transistors' search
    runs = {
        "noise": compose("bench/noise.sp", folder / "noise", header, netlist_path),
        "idle": compose("bench/noise.sp", folder / "idle", header, netlist_path, idle_testbench(folder / "idle")),
        "search": compose("bench/threshold.sp", folder / "search", header, netlist_path),
    }
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(simulate, runs.values()))

    gain, output_offset, common, (arrival, window) = output_transfer(runs["idle"], vdd)
    latch = latch_deck(folder / "latch", header, netlist_path, vdd, common, load)
    found = re.search(r"^latch_offset_mv = (\S+)$", simulate(latch), re.M)
    if not found:
        raise MeasurementError("the latch run printed no offset")

    # the noise estimate reads the cta's capacitors from its own run folder, as under signoff
    (runs["noise"] / "cells.spice").write_text(netlist)
    noise_figures = dict(noise.measure(runs["noise"], vdd))
    transistors = dict(threshold.measure(runs["search"] / "threshold.dat", vdd))["threshold_mv"]

    blocks = {
        "reference_step_mv": 1e3 * float(reference_step.group(1)),
        "cref_ff": 1e15 * cref,
        "cs_ff": 1e15 * cs,
        "column_arrival_ns": arrival,
        "transfer_window_ns": window,
        "gain": gain,
        "output_offset_mv": output_offset,
        "latch_offset_mv": found.group(1),
        "noise_cta_nodes_uv": noise_figures["noise_cta_nodes_uv"],
        "noise_clamp_uv": noise_figures["noise_clamp_uv"],
        "noise_sink_uv": noise_figures["noise_sink_uv"],
        "noise_output_uv": noise_figures["noise_output_uv"],
    }
    predicted = model.predict(blocks)
    lines = [("threshold_error_mv", abs(predicted["model_threshold_mv"] - transistors)),
             ("ber_percent", predicted["ber_percent"]),
             ("model_threshold_mv", predicted["model_threshold_mv"]),
             ("transistor_threshold_mv", transistors)]
    lines += [(name, value) for name, value in predicted.items()
              if name not in ("model_threshold_mv", "ber_percent")]
    lines += [(name, float(value)) for name, value in blocks.items()]
    lines += [("output_load_ff", 1e15 * load), ("latch_common_v", common)]
    return lines


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner = os.environ.get("SIGNOFF_CAP", "typ")
        if corner not in noise.MIM:
            raise MeasurementError(f"unknown capacitor corner {corner}")
        lines = measure(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                        float(environment("SIGNOFF_VDD")), corner)
    except (MeasurementError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
