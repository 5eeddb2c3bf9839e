#!/usr/bin/env python3
"""Health test bench on model bits"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_BITS = 20000
TIME_LIMIT = 900


def run_folder(default):
    """$SIGNOFF_DIR, or a folder under build/ when run by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / default)
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def run(command, log, cwd=None):
    """Run one tool with its output kept in LOG, and stop when it fails."""
    print("running " + " ".join(str(part) for part in command), flush=True)
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd or log.parent, capture_output=True,
                                text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"{Path(command[0]).name} did not finish within {TIME_LIMIT} s")
    except FileNotFoundError:
        raise SystemExit(f"{command[0]} is not installed")
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        print(output, flush=True)
        raise SystemExit(f"{Path(command[0]).name} exited with code {result.returncode}, see {log}")
    return output


def simulate(folder, top, sources, plusargs, names):
    """Compile and run one testbench, echo its report and return its figures."""
    image = folder / f"{top}.vvp"
    version = run(["iverilog", "-V"], folder / "iverilog_version.log").splitlines()
    print("  " + (version[0] if version else "iverilog printed no version"), flush=True)
    run(["iverilog", "-g2012", "-Wall", "-o", image, "-s", top] + [ROOT / source for source in sources],
        folder / f"{top}.compile.log")
    output = run(["vvp", "-n", image] + plusargs, folder / f"{top}.log")

    # keep the figure lines out of the echo, so that each is printed once
    pattern = re.compile(r"^(\w+) = (-?\d+)$")
    figures = {}
    for line in output.splitlines():
        match = pattern.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise SystemExit(f"{top} printed {match.group(1)} twice")
            figures[match.group(1)] = int(match.group(2))
        else:
            print("  " + line, flush=True)
    if "$finish called" not in output:
        raise SystemExit(f"{top} did not reach its end")
    missing = [name for name in names if name not in figures]
    if missing:
        raise SystemExit(f"{top} printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def main():
    folder = run_folder("health")
    print(f"working in {folder}", flush=True)

    # model bits at typical
    bits = folder / "model_bits.txt"
    print(run([sys.executable, "-m", "model.stream", MODEL_BITS, bits], folder / "model_stream.log", ROOT).strip(),
          flush=True)

    figures = simulate(folder, "health_tb", ["tb/health_tb.sv", "rtl/health.sv"], [f"+bits={bits}"],
                       ["failures", "first_valid_sample"])
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    main()
