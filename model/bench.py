"""The channel model against the transistors at one corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import records  # noqa: E402
from model import figures  # noqa: E402

TIMING = figures.TEST_FRAME
BENCH_CURRENT_A = 32e-9
SPICE_MINUTES = 4
MODEL_FRAMES = 2 + figures.CODES

# frame 0 of every run holds STARTUP high and settles the clamp, so it is never read
DARK_FRAME = 1
LIT_FRAME = 2
CHAIN_FRAMES = {"zero": 1, "half": 2, "full": 3}

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"could not find a valid modelname|unable to open|no such vector|"
                     r"undefined parameter|too (few|many) parameters|^\s*(\S+)\s*=\s*failed")


class SimulationError(records.RecordError):
    pass


def simulation_faults(log):
    """Lines of an ngspice or Icarus log that void its results."""
    return [match.group(0).strip() for match in FAILURE.finditer(log)]


def timing_params(frames, **more):
    values = {
        "cycle": TIMING.cycle_s, "edge": 1e-9, "frame_cycles": TIMING.frame_cycles,
        "clamp_start": TIMING.clamp_start, "release_cycle": TIMING.release_cycle,
        "clamp_end": TIMING.clamp_end, "inject_start": TIMING.inject_start,
        "inject_end": TIMING.inject_end, "sample_end": TIMING.sample_end, "frames": frames,
    } | more
    return [f".param {name}={value!r}" for name, value in values.items()]


def run_spice(folder, name, params):
    """Run benches/NAME.sp in the run folder with the corner's header and cells, and return its log."""
    lines = (ROOT / "model" / f"{name}.sp").read_text().split("\n")
    includes = [
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT}/circuit/channel.spice"',
    ]
    deck = folder / f"{name}.sp"
    # a record left by an earlier run must never stand in for this one
    (folder / f"{name}.txt").unlink(missing_ok=True)
    deck.write_text("\n".join([lines[0], *includes, *params, *lines[1:]]))
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=SPICE_MINUTES * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"{name}: ngspice did not finish: {error}") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    faults = simulation_faults(text)
    if done.returncode != 0 or faults:
        raise SimulationError(f"{name}: ngspice failed (exit {done.returncode}) {faults[:2]}; see {log}")
    return text


def run_model(folder, parameters):
    """Run the channel model in Icarus over the model bench's frames and return their held levels."""
    overrides = {
        **{f"CELL_CURRENT_{cell}": current for cell, current in enumerate(parameters["cell_currents"])},
        "CINT_EFF": parameters["cint_eff"],
        "V_RESET": parameters["reset_level"],
        "RELEASE_STEP": parameters["release_step"],
        "CHAIN_GAIN": parameters["chain_gain"],
        "CHAIN_OFFSET": parameters["chain_offset"],
        "CYCLE_NS": TIMING.cycle_s * 1e9,
        "FRAME_CYCLES": TIMING.frame_cycles,
        "CLAMP_START": TIMING.clamp_start,
        "RELEASE_CYCLE": TIMING.release_cycle,
        "CLAMP_END": TIMING.clamp_end,
        "INJECT_START": TIMING.inject_start,
        "INJECT_END": TIMING.inject_end,
        "SAMPLE_END": TIMING.sample_end,
    }
    program = folder / "model_frames.vvp"
    program.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", "model_frames", "-o", str(program)]
    command += [f"-Pmodel_frames.{name}={value!r}" for name, value in overrides.items()]
    command += [str(ROOT / "model" / "model_frames.sv"), str(ROOT / "model" / "channel_model.sv")]
    log = folder / "model_frames.log"
    try:
        built = subprocess.run(command, capture_output=True, text=True, timeout=120)
        ran = built.returncode == 0 and subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True,
                                                       text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"model: Icarus did not finish: {error}") from error
    text = built.stdout + built.stderr + (ran.stdout + ran.stderr if ran else "")
    log.write_text(" ".join(command) + "\n" + text)
    if built.returncode != 0 or ran.returncode != 0 or simulation_faults(text):
        raise SimulationError(f"model: Icarus failed; see {log}")
    return figures.model_levels(ran.stdout, MODEL_FRAMES)


def measure(folder):
    folder = Path(folder)

    # dac cells
    run_spice(folder, "model_dac", [])
    currents = figures.cell_currents(records.read_table(folder / "model_dac.txt", 2))

    # ctia on a bench current
    run_spice(folder, "model_ctia", timing_params(3, lit_frame=LIT_FRAME, bench_current=BENCH_CURRENT_A))
    ctia = figures.ctia_parameters(figures.read_waves(folder / "model_ctia.txt", ["ctia_out", "current"]),
                                   BENCH_CURRENT_A, DARK_FRAME, LIT_FRAME)

    # follower chain over the move that full code gives at this corner
    full_move = -sum(currents) * TIMING.inject_s / ctia["cint_eff"]
    moves = {"zero": 0.0, "half": full_move / 2, "full": full_move}
    run_spice(folder, "model_chain", timing_params(
        4, reset_level=ctia["reset_level"], release_step=ctia["release_step"], half_move=moves["half"],
        full_move=moves["full"], half_frame=CHAIN_FRAMES["half"], full_frame=CHAIN_FRAMES["full"]))
    chain_waves = figures.read_waves(folder / "model_chain.txt", ["out"])
    chain = figures.chain_parameters([moves[name] for name in CHAIN_FRAMES],
                                     [figures.held_level(chain_waves, frame) for frame in CHAIN_FRAMES.values()])

    # whole channel on transistors
    run_spice(folder, "model_channel", timing_params(3, full_frame=LIT_FRAME))
    channel_waves = figures.read_waves(folder / "model_channel.txt", ["out", "ctia_out"])
    transistor_step = figures.full_step(channel_waves, DARK_FRAME, LIT_FRAME)

    # model in Icarus
    levels = run_model(folder, {"cell_currents": currents, **ctia, **chain})
    model_step = levels[1] - levels[0]

    return {
        "model_step_v": model_step,
        "transistor_step_v": transistor_step,
        "step_error_pct": figures.error_pct(model_step, transistor_step),
        "inl_lsb": figures.staircase_inl(levels[2:]),
        "model_ctia_step_v": -sum(currents) * TIMING.inject_s / ctia["cint_eff"],
        "transistor_ctia_step_v": figures.ctia_step(channel_waves, DARK_FRAME, LIT_FRAME),
        **{f"cell{cell}_na": current * 1e9 for cell, current in enumerate(currents)},
        "cint_eff_ff": ctia["cint_eff"] * 1e15,
        "reset_level_v": ctia["reset_level"],
        "release_step_mv": ctia["release_step"] * 1e3,
        "chain_gain": chain["chain_gain"],
        "chain_offset_v": chain["chain_offset"],
        "model_dark_v": levels[0],
        "transistor_dark_v": figures.held_level(channel_waves, DARK_FRAME),
    }


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            print(f"model: {name} is not set", file=sys.stderr)
            return 1
    return records.report("model", measure)


if __name__ == "__main__":
    sys.exit(main())
