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
SPICE_MINUTES = 6

# frame 0 of every run holds STARTUP high and settles the clamp, so it is never read
DARK_FRAME = 1

# ctia run: the bench current, each cell alone, the background alone and under each cell, and a
# current that drives the ctia to its floor
BENCH_CURRENT_A = 32e-9
BACKGROUND_CURRENT_A = 16e-9
LARGE_CURRENT_A = 3.2e-6
CTIA_FRAMES = {"lit": 2, "cell": 3, "background": 8, "large": 14}

# dac run: each cell alone in frames 1 to 5, then the pairs from frame 6
DAC_FRAMES = {"alone": 1, "pairs": 6}

# chain run: frame 1 + n takes n quarters of the full-code move
CHAIN_FRACTIONS = [0.0, 0.25, 0.5, 0.75, 1.0]

# transistor run and model: two frames with no injection, then codes 0 to 15
FIRST_CODE_FRAME = 2
MODEL_FRAMES = FIRST_CODE_FRAME + figures.CODES
FULL_FRAME = MODEL_FRAMES - 1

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
        "inject_end": TIMING.inject_end, "strobe_start": TIMING.strobe_start, "sample_end": TIMING.sample_end,
        "frames": frames,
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


MODEL_PARAMETERS = {
    "cint_eff": "CINT_EFF", "reset_level": "V_RESET", "release_step": "RELEASE_STEP", "floor": "V_FLOOR",
    "in_resistance": "IN_RESISTANCE", "chain_gain": "CHAIN_GAIN",
    "chain_curvature": "CHAIN_CURVATURE", "chain_offset": "CHAIN_OFFSET",
}
CELL_PARAMETERS = {"cell_currents": "CELL_CURRENT", "edge_charges": "EDGE_CHARGE", "steer_caps": "STEER_CAP"}


def run_model(folder, parameters):
    """Run the channel model in Icarus over the model bench's frames, and return its held levels
    and CTIA moves by frame."""
    overrides = {
        **{f"{name}_{cell}": value for key, name in CELL_PARAMETERS.items()
           for cell, value in enumerate(parameters[key])},
        **{name: parameters[key] for key, name in MODEL_PARAMETERS.items()},
        **{f"PAIR_CHARGE_{first}{second}": value for (first, second), value in parameters["pair_charges"].items()},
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
    return (figures.model_levels(ran.stdout, MODEL_FRAMES),
            figures.model_levels(ran.stdout, MODEL_FRAMES, kind="move"))


def measure(folder):
    folder = Path(folder)

    # dac cells, static and on their edges
    run_spice(folder, "model_dac", [])
    currents = figures.cell_currents(records.read_table(folder / "model_dac.txt", 2))
    run_spice(folder, "model_edges", timing_params(DAC_FRAMES["pairs"] + len(figures.PAIRS)))
    dac = figures.dac_pair_charges(figures.read_waves(folder / "model_edges.txt", ["current"]), currents,
                                   DAC_FRAMES["alone"], DAC_FRAMES["pairs"])

    # ctia on bench currents and on each cell
    run_spice(folder, "model_ctia", timing_params(
        CTIA_FRAMES["large"] + 1, lit_frame=CTIA_FRAMES["lit"], cell_frame=CTIA_FRAMES["cell"],
        background_frame=CTIA_FRAMES["background"], large_frame=CTIA_FRAMES["large"],
        bench_current=BENCH_CURRENT_A, background_current=BACKGROUND_CURRENT_A, large_current=LARGE_CURRENT_A))
    ctia_waves = figures.read_waves(folder / "model_ctia.txt", ["ctia_out", "current", "in", "out"])
    ctia = figures.ctia_parameters(ctia_waves, BENCH_CURRENT_A, DARK_FRAME, CTIA_FRAMES["lit"])
    cells = figures.cell_charges(ctia_waves, currents, ctia["cint_eff"], DARK_FRAME, CTIA_FRAMES["lit"],
                                 CTIA_FRAMES["cell"], CTIA_FRAMES["background"])
    floor = figures.ctia_floor(ctia_waves, CTIA_FRAMES["large"])

    # follower chain over the move that full code gives at this corner
    full_move = -sum(currents) * TIMING.inject_s / ctia["cint_eff"]
    run_spice(folder, "model_chain", timing_params(
        len(CHAIN_FRACTIONS) + 1, reset_level=ctia["reset_level"], release_step=ctia["release_step"],
        full_move=full_move))
    chain_waves = figures.read_waves(folder / "model_chain.txt", ["out"])
    chain = figures.chain_parameters([fraction * full_move for fraction in CHAIN_FRACTIONS],
                                     [figures.held_level(chain_waves, 1 + point) for point in range(len(CHAIN_FRACTIONS))])

    # the chain run sets the shape, and the offset comes from the ctia run's dark frame, where a
    # real ctia drives the row follower
    ideal_offset = chain["chain_offset"]
    chain["chain_offset"] = figures.dark_offset(ctia_waves, DARK_FRAME, chain)

    # whole channel on transistors over the 16 codes
    run_spice(folder, "model_staircase", timing_params(MODEL_FRAMES, first_code_frame=FIRST_CODE_FRAME))
    channel_waves = figures.read_waves(folder / "model_staircase.txt", ["out", "ctia_out", "in"])
    transistor_levels = [figures.held_level(channel_waves, frame) for frame in range(MODEL_FRAMES)]
    transistor_step = transistor_levels[FULL_FRAME] - transistor_levels[DARK_FRAME]

    # model in Icarus
    parameters = {"cell_currents": currents, **ctia, **cells, "pair_charges": dac["pair_charges"], "floor": floor,
                  **chain}
    levels, moves = run_model(folder, parameters)
    model_step = levels[FULL_FRAME] - levels[DARK_FRAME]

    return {
        "model_step_v": model_step,
        "transistor_step_v": transistor_step,
        "step_error_pct": figures.error_pct(model_step, transistor_step),
        "levels_lsb": figures.level_difference_lsb(levels[FIRST_CODE_FRAME:], transistor_levels[FIRST_CODE_FRAME:]),
        "inl_lsb": figures.staircase_inl(levels[FIRST_CODE_FRAME:]),
        "transistor_inl_lsb": figures.staircase_inl(transistor_levels[FIRST_CODE_FRAME:]),
        "model_ctia_step_v": moves[FULL_FRAME] - moves[DARK_FRAME],
        "transistor_ctia_step_v": figures.ctia_step(channel_waves, DARK_FRAME, FULL_FRAME),
        **{f"cell{cell}_na": current * 1e9 for cell, current in enumerate(currents)},
        **{f"edge{cell}_fc": value * 1e15 for cell, value in enumerate(cells["edge_charges"])},
        **{f"steer{cell}_ff": value * 1e15 for cell, value in enumerate(cells["steer_caps"])},
        "in_resistance_kohm": cells["in_resistance"] * 1e-3,
        **{f"pair{first}{second}_fc": value * 1e15 for (first, second), value in dac["pair_charges"].items()},
        "cint_eff_ff": ctia["cint_eff"] * 1e15,
        "reset_level_v": ctia["reset_level"],
        "release_step_mv": ctia["release_step"] * 1e3,
        "floor_v": floor,
        "chain_gain": chain["chain_gain"],
        "chain_curvature": chain["chain_curvature"],
        "chain_offset_v": chain["chain_offset"],
        "chain_ideal_offset_v": ideal_offset,
        "model_dark_v": levels[DARK_FRAME],
        "transistor_dark_v": transistor_levels[DARK_FRAME],
    }


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            print(f"model: {name} is not set", file=sys.stderr)
            return 1
    return records.report("model", measure)


if __name__ == "__main__":
    sys.exit(main())
