# ------------------------------------------------------------------
# logic.py
# Sequencer testbench and reset test in Icarus
# ------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

IVERILOG = "iverilog"
VVP      = "vvp"
DESIGN   = ["rtl/thrum_seq.sv"]
TIMEOUT  = 300.0


class LogicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    top: str
    figure: str

    @property
    def source(self):
        return f"tb/{self.top}.sv"

    @property
    def marker(self):
        return f"{self.top} done"


BENCHES = [
    Bench("thrum_seq_tb", "mismatches"),
    Bench("thrum_seq_reset_tb", "unknown_outputs"),
]


# ------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------

def read_figure(text, figure, marker):
    lines = [line.strip() for line in text.splitlines()]
    if marker not in lines:
        raise LogicError(f"the run did not reach its end ({marker!r} is missing)")

    found = [line for line in lines if re.match(rf"{re.escape(figure)}\s*=", line)]
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines give {figure}, not one")
    match = re.fullmatch(rf"{re.escape(figure)}\s*=\s*(\d+)", found[0])
    if not match:
        raise LogicError(f"cannot read {found[0]!r} as a count")

    if lines.index(found[0]) > lines.index(marker):
        raise LogicError(f"{figure} comes after the end marker")
    return int(match.group(1))


# ------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------

def call(command, log, timeout=TIMEOUT):
    try:
        result = subprocess.run(command, text=True, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                timeout=timeout)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]}: no result after {timeout:g} s") from None

    log.write_text(result.stdout)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with code {result.returncode}, see {log}")
    return result.stdout


def run_bench(bench, folder, design=DESIGN):
    image = folder / f"{bench.top}.vvp"
    call([IVERILOG, "-g2012", "-Wall", "-s", bench.top, "-o", str(image), bench.source, *design],
         folder / f"{bench.top}.compile.log")
    output = call([VVP, "-n", str(image)], folder / f"{bench.top}.log")
    return read_figure(output, bench.figure, bench.marker), output


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m thrum.logic",
        description="Compile and run the sequencer benches in Icarus")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"),
                        help="folder for images and logs (default $SIGNOFF_DIR or build/logic)")
    args = parser.parse_args(argv)

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        try:
            _, output = run_bench(bench, folder)
        except (LogicError, OSError) as error:
            # signoff reads every name=value pair it is given as a figure
            print(f"{bench.top}: {str(error).replace('=', ' ')}", file=sys.stderr)
            return 1
        print(output, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
