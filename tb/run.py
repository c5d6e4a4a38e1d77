#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/sequencer.sv", "model/colamp_model.sv", "tb/stand_ins.sv"]
BENCHES = [
    ("sequencer_tb", "tb/sequencer_tb.sv", "failures", "FAIL "),
    ("reset_tb", "tb/reset_tb.sv", "unknown_outputs", "UNKNOWN "),
]


class LogicError(Exception):
    pass


def read_count(text, name):
    """The count that a bench printed once, on a line of its own, as 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise LogicError(f"no '{name} = N' line: the bench did not reach its end")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} lines begin with {name}, expected one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if match is None:
        raise LogicError(f"garbled line {lines[0]!r}")
    return int(match.group(1))


def simulate(top, bench, folder):
    """Compiles and runs one bench in Icarus, and returns what it printed."""
    # The sequencer carries no `timescale of its own, so it gets 1ns/1ps as the default and is compiled first.
    command_file = folder / f"{top}.f"
    lines = ["+timescale+1ns/1ps"] + [str(ROOT / path) for path in SOURCES + [bench]]
    command_file.write_text("".join(f"{line}\n" for line in lines))
    program = folder / f"{top}.vvp"
    compile_log = folder / f"{top}.compile.log"
    run_log = folder / f"{top}.log"

    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(program),
                                   "-f", str(command_file)], capture_output=True, text=True)
        compile_log.write_text(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0:
            raise LogicError(f"{top} did not compile (exit {compiled.returncode}), see {compile_log}")
        if compiled.stdout.strip() or compiled.stderr.strip():
            sys.stderr.write(compiled.stdout + compiled.stderr)

        ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    except FileNotFoundError as missing:
        raise LogicError(f"{missing.filename} is not installed") from None
    run_log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"{top} stopped with exit {ran.returncode}, see {run_log}")
    return ran.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    figures = []
    try:
        for top, bench, name, marker in BENCHES:
            text = simulate(top, bench, folder)
            for line in text.splitlines():
                if line.startswith(marker) or line.startswith(f"{top}:"):
                    print(line)
            figures.append((name, read_count(text, name)))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
