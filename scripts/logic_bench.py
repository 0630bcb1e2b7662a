#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

PARAMETERS = "tests/cases/model_params_ideal.txt"
BENCHES = {
    "havenslope_tb": {
        "sources": ["tests/logic/havenslope_tb.sv", "model/havenslope.sv", "rtl/sequencer.sv"],
        "plusargs": [f"+havenslope_params={PARAMETERS}"],
        "figure": "failures",
    },
    "reset_test": {
        "sources": ["tests/logic/reset_test.sv", "rtl/sequencer.sv"],
        "plusargs": [],
        "figure": "reset_unknown_outputs",
    },
}


class BenchError(Exception):
    pass


def read_count(text, figure):
    pattern = re.compile(rf"{figure}\s*=\s*(.*)")
    counts = []
    for line in text.splitlines():
        match = pattern.fullmatch(line.strip())
        if not match:
            continue
        token = match.group(1)
        if not token.isdigit():
            raise BenchError(f"cannot read {line.strip()!r} as a count")
        counts.append(int(token))
    if len(counts) != 1:
        raise BenchError(f"{len(counts)} lines of {figure}, expected one")
    return counts[0]


def run_bench(name, folder):
    bench = BENCHES[name]
    program = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", "tests/logic", "-s", name, "-o", str(program), *bench["sources"]],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"{name} does not compile:\n{compile_run.stdout}{compile_run.stderr}")

    with open(log, "w") as output:
        status = subprocess.run(["vvp", "-n", str(program), *bench["plusargs"]], stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    for line in text.splitlines():
        if line.startswith("FAIL") or line.startswith("unknown"):
            print(f"{name}: {line}", file=sys.stderr)
    if status != 0:
        raise BenchError(f"{name} stopped with status {status}, see {log}")
    return read_count(text, bench["figure"])


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        return "logic_bench: name an output folder or set SIGNOFF_DIR"
    Path(folder).mkdir(parents=True, exist_ok=True)
    try:
        counts = [(BENCHES[name]["figure"], run_bench(name, Path(folder))) for name in BENCHES]
    except BenchError as error:
        return f"logic_bench: {error}"
    for figure, count in counts:
        print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
