"""The sequencer's self-checking testbench and reset test, built and run in Icarus."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/sequencer.sv", "rtl/sequencer_cosim.sv", "model/channel_model.sv", "rtl/sequencer_tb.sv")
TOPS = {
    "sequencer_tb": ("failures", "frames_checked"),
    "sequencer_reset_tb": ("reset_unknowns", "reset_value_failures"),
}
COUNTS = {
    "failures", "frames_checked", "wraps_checked", "overrange_frames_checked", "startup_frames", "precharge_frames",
    "reset_unknowns", "reset_value_failures", "resets_checked",
}
RUN_SECONDS = 300

FIGURE = re.compile(r"^(\w+)\s*=\s*(.*)$")


class SequencerError(RuntimeError):
    pass


def read_figures(text, required):
    """The `name = value` lines of a run, with every required name present once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, field = match.groups()
        if name in figures:
            raise SequencerError(f"{name} is printed twice")
        try:
            value = float(field)
        except ValueError as error:
            raise SequencerError(f"unparsed figure line {line.strip()!r}") from error
        if not math.isfinite(value):
            raise SequencerError(f"{name} is not finite")
        if name in COUNTS and not field.strip().isdigit():
            raise SequencerError(f"{name} = {field} is not a count")
        figures[name] = field.strip()
    for name in required:
        if name not in figures:
            raise SequencerError(f"{name} is missing, so the run did not reach its end")
    return figures


def run_top(top, sources, folder, required, seconds=RUN_SECONDS, root=ROOT):
    folder = Path(folder)
    program = folder / f"{top}.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(program), *[str(root / source) for source in sources]],
        capture_output=True, text=True, cwd=folder)
    (folder / f"{top}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise SequencerError(f"{top} does not compile:\n{build.stderr.strip()}")

    try:
        run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder, timeout=seconds)
    except subprocess.TimeoutExpired as error:
        raise SequencerError(f"{top} ran past {seconds} s") from error
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SequencerError(f"{top} stopped with status {run.returncode}:\n{run.stderr.strip() or run.stdout[-2000:]}")
    try:
        return read_figures(run.stdout, required)
    except SequencerError as error:
        raise SequencerError(f"{top}: {error}") from error


def run_all(folder):
    figures = {}
    for top, required in TOPS.items():
        for name, value in run_top(top, SOURCES, folder, required).items():
            if name in figures:
                raise SequencerError(f"{name} is printed by two runs")
            figures[name] = value
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sequencer: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = run_all(folder)
    except (SequencerError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
