#!/usr/bin/env python3
"""SAR logic bench: the self-checking search bench and the Icarus reset test on rtl/sar.sv."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
BENCH_DIR = ROOT / "benches" / "sar"
RTL = ROOT / "rtl" / "sar.sv"

# the counts that each bench prints
BENCHES = {
    "tb_sar": ["failures"],
    "tb_sar_reset": ["unknown_outputs", "failures"],
}

SIMULATOR_ERROR = re.compile(r"^(FATAL|ERROR)\b|\berror:", re.IGNORECASE)


class BenchError(Exception):
    pass


def parse_counts(text, names):
    """The count after each name, from exactly one line 'name = N' with N a whole number."""
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        for name in names:
            if not re.match(rf"{name}\s*=", stripped):
                continue
            match = re.fullmatch(rf"{name} = (\d+)", stripped)
            if match is None:
                raise BenchError(f"line {number}: garbled count: {stripped}")
            if name in counts:
                raise BenchError(f"line {number}: {name} printed twice")
            counts[name] = int(match.group(1))

    missing = [name for name in names if name not in counts]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return counts


def simulator_errors(text):
    return [line for line in text.splitlines() if SIMULATOR_ERROR.match(line.strip())]


def run_bench(name, folder):
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", name, "-o", str(binary), str(RTL), str(BENCH_DIR / f"{name}.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    for line in (compiled.stdout + compiled.stderr).splitlines():
        print(f"{name}: {line}", file=sys.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{name}: iverilog exited with {compiled.returncode}")

    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    log = ran.stdout + ran.stderr
    (folder / f"{name}.log").write_text(log)
    for line in log.splitlines():
        if line.strip() and not any(re.match(rf"{count}\s*=", line) for count in BENCHES[name]):
            print(f"{name}: {line}", file=sys.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {ran.returncode}")
    errors = simulator_errors(log)
    if errors:
        raise BenchError(f"{name}: {errors[0]}")
    return parse_counts(log, BENCHES[name])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sar_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    search = run_bench("tb_sar", folder)
    reset = run_bench("tb_sar_reset", folder)

    # a known but wrong reset value counts as a failed check, an unknown one apart
    print(f"# tb_sar failures {search['failures']}, tb_sar_reset failures {reset['failures']}")
    print(f"failures = {search['failures'] + reset['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
