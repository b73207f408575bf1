import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "sequencer"
RTL = ROOT / "rtl" / "sequencer.sv"
SEED = 1
CYCLES = 1_000_000


class BenchError(Exception):
    pass


def failures(text, source):
    found = re.findall(r"^failures = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{source} printed {len(found)} failure counts, one expected")
    return int(found[0])


def model_counts(text):
    conversions = re.search(r"^conversions (\d+), wake-ups (\d+)$", text, re.MULTILINE)
    resets = re.search(r"^resets (\d+):", text, re.MULTILINE)
    if not conversions or not resets:
        raise BenchError("the model comparison printed no counts of conversions, wake-ups and resets")
    return {
        "conversions": int(conversions[1]),
        "wakeups": int(conversions[2]),
        "resets": int(resets[1]),
    }


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def call(command, folder, log_name):
    log = folder / log_name
    with open(log, "w") as output:
        result = subprocess.run([str(part) for part in command], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, text=True)
    text = log.read_text()
    if result.returncode != 0:
        print(text[-3000:], file=sys.stderr)
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode} (log {log})")
    return text


def model_comparison(folder):
    build = folder / "verilator"
    call([tool("verilator"), "--cc", "--exe", "--build", "-j", "2", "--top-module", "sequencer",
          "-Mdir", build, "-o", "sequencer_bench", "-CFLAGS", f"-I{BENCH}",
          RTL, BENCH / "sequencer_bench.cpp"], folder, "verilator_build.log")
    return call([build / "sequencer_bench", SEED, CYCLES], folder, "model_comparison.log")


def reset_test(folder):
    image = folder / "sequencer_reset.vvp"
    call([tool("iverilog"), "-g2012", "-o", image, RTL, BENCH / "sequencer_reset.sv"],
         folder, "iverilog_build.log")
    return call([tool("vvp"), "-n", image], folder, "reset_test.log")


def report(comparison, reset):
    counts = model_counts(comparison)
    compared = failures(comparison, "model comparison")
    unknown = failures(reset, "reset test")
    lines = [line for line in (comparison + reset).splitlines()
             if not line.startswith("failures =") and "$finish" not in line]
    lines.append(f"model comparison failures {compared}, reset test failures {unknown}")
    figures = [(name, value) for name, value in counts.items()]
    figures.append(("failures", compared + unknown))
    return lines, figures


def main(argv):
    try:
        if len(argv) > 1:
            folder = Path(argv[1]).resolve()
        elif os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        else:
            raise BenchError("give a build folder or set SIGNOFF_DIR")
        folder.mkdir(parents=True, exist_ok=True)
        lines, figures = report(model_comparison(folder), reset_test(folder))
    except BenchError as error:
        print(f"sequencer bench failed: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
