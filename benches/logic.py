#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  logic.py   builds and runs the logic testbenches in Icarus
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

RTL     = ["rtl/vt_sync.sv", "rtl/vt_counter.sv", "rtl/vt_search.sv", "rtl/vt_ctrl.sv"]
BENCHES = ["tb_counter", "tb_test_mode", "tb_latency", "tb_reset", "tb_search"]
RESULT  = re.compile(r"^RESULT (\w+) checks (\d+) failures (\d+) unknown (\d+)$")


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(command):
    try:
        return subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        fail(f"cannot run {command[0]}: {error}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    work.mkdir(parents=True, exist_ok=True)
    failures = unknown = 0

    version = run(["iverilog", "-V"]).stdout.splitlines()
    print(f"logic: {version[0] if version else 'iverilog printed no version'}")

    for bench in BENCHES:
        image = work / f"{bench}.vvp"
        built = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", "tb", "-s", bench,
                     "-o", str(image), f"tb/{bench}.sv", *RTL])
        if built.returncode != 0:
            print(built.stdout + built.stderr, file=sys.stderr)
            fail(f"{bench} did not build")

        # A bench that stops early or prints no result line fails as a whole
        ran = run(["vvp", "-n", str(image)])
        (work / f"{bench}.log").write_text(ran.stdout + ran.stderr)
        results = [RESULT.match(line) for line in ran.stdout.splitlines()]
        results = [match for match in results if match and match.group(1) == bench]
        if ran.returncode != 0 or len(results) != 1:
            print(ran.stdout + ran.stderr, file=sys.stderr)
            fail(f"{bench} exited with {ran.returncode} and {len(results)} result lines")

        for line in ran.stdout.splitlines():
            if line.startswith(("FAIL", bench + ":")):
                print(line)
        checks, bench_failures, bench_unknown = (int(value) for value in results[0].groups()[1:])
        if checks == 0:
            fail(f"{bench} ran no checks")
        print(f"{bench}: {checks} checks, {bench_failures} failed, {bench_unknown} unknown output bits")
        failures += bench_failures
        unknown += bench_unknown

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
