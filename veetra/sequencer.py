"""Self-checking testbench and reset test of lna_seq in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

RTL = "rtl/lna_seq.sv"

# Top module, testbench source and the figure its log must end with
TESTBENCHES = [
    ("lna_seq_tb", "tb/lna_seq_tb.sv", "failures"),
    ("lna_seq_reset_tb", "tb/lna_seq_reset_tb.sv", "reset_unknowns"),
]

# Each testbench stops itself after a fixed number of clock cycles and runs in
# well under a second, so these only catch a hung tool.
COMPILE_SECONDS = 120
RUN_SECONDS = 600

LOG_ERRORS = re.compile(r"^\s*(error|fatal|vvp error|internal error)\b", re.IGNORECASE)


class SequencerError(Exception):
    pass


# Logs

def read_figure(text, name, source):
    """The count N of the single line 'name = N' in a testbench log."""
    for line in text.splitlines():
        if LOG_ERRORS.match(line):
            raise SequencerError(f"{source}: {line.strip()}")

    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$")
    values = [match.group(1).strip() for line in text.splitlines()
              if (match := pattern.match(line))]
    if not values:
        raise SequencerError(f"{source}: no line '{name} = N'")
    if len(values) > 1:
        raise SequencerError(f"{source}: {len(values)} lines '{name} = N', expected one")
    if not re.fullmatch(r"[0-9]+", values[0]):
        raise SequencerError(f"{source}: {name} is not a count: {values[0]!r}")
    return int(values[0])


def tail(text, lines=5):
    kept = [line for line in text.splitlines() if line.strip()][-lines:]
    return "\n".join(kept) if kept else "no output"


# Icarus

def run_tool(command, folder, seconds, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                errors="replace", stdin=subprocess.DEVNULL, timeout=seconds)
    except FileNotFoundError:
        raise SequencerError(f"{command[0]} is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SequencerError(f"{what} took over {seconds} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise SequencerError(f"{what} exited with {result.returncode}:\n{tail(output)}")
    return output


def run_testbench(root, folder, top, source, figure):
    sources = [root / RTL, root / source]
    for path in sources:
        if not path.is_file():
            raise SequencerError(f"{path}: no such file")

    # A stale image or log from an earlier run must never be read
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    image.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    compile_log = run_tool(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
                           + [str(path) for path in sources],
                           folder, COMPILE_SECONDS, f"iverilog on {top}")
    folder.joinpath(f"{top}_compile.log").write_text(compile_log)
    if not image.is_file():
        raise SequencerError(f"iverilog wrote no {image.name}:\n{tail(compile_log)}")

    # vvp exits 0 whatever the testbench found, so the figure in its log gates
    output = run_tool(["vvp", "-n", str(image)], folder, RUN_SECONDS, f"vvp on {top}")
    log.write_text(output)
    return read_figure(output, figure, log.name)


def bench(root):
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise SequencerError("SIGNOFF_DIR is not set")
    folder = Path(directory).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return {figure: run_testbench(root, folder, top, source, figure)
            for top, source, figure in TESTBENCHES}


def main():
    try:
        figures = bench(Path.cwd().resolve())
    except (SequencerError, OSError) as error:
        sys.stderr.write(f"veetra.sequencer: error: {error}\n")
        return 1
    for name, value in figures.items():
        sys.stdout.write(f"{name} = {value}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
