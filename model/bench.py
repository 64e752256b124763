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
EDGE_S = 1e-9
SPICE_MINUTES = 6

# frame 0 of every run holds STARTUP high and settles the clamp, so it is never read
DARK_FRAME = 1

# ctia run: the bench current, a lower and a higher one for the transfer, each cell alone, the
# background alone and under each cell, then with no reset the clamp's low current from the
# release of frame 16 and its high current in frame 18, each read in the last frame it flows
BENCH_CURRENT_A = 32e-9
TRANSFER_CURRENTS_A = {"low": 8e-9, "high": 24e-9}
BACKGROUND_CURRENT_A = 16e-9
CLAMP_CURRENTS_A = {"low": 64e-9, "high": 3.2e-6}
CTIA_FRAMES = {"lit": 2, "transfer": 3, "cell": 5, "background": 10, "clamp": 16, "clamp_low": 17, "clamp_high": 18}

# dac run: each cell alone in frames 1 to 5, then the pairs from frame 6
DAC_FRAMES = {"alone": 1, "pairs": 6}

# chain run: frame 1 + n takes n quarters of the full-code move, and frame 6 is forced
CHAIN_FRACTIONS = [0.0, 0.25, 0.5, 0.75, 1.0]
FORCED_FRAME = 6

# trip run: the strobe of 60 test frames on a ramp from 30 mV above VOVR to 30 mV below it. the
# drawn comparator at ff_hot trips near 11 mV above VOVR and decided its first strobes high at
# 12 to 15 mV above it, so a narrower ramp starts inside its band
TRIP = {"trip_start": 2e-6, "strobe_count": 60, "trip_span": 0.03}

# transistor run and model: two frames with no injection, codes 0 to 15, the overrange frame and
# code 0 after it
FIRST_CODE_FRAME = 2
FULL_FRAME = FIRST_CODE_FRAME + figures.CODES - 1
OVERRANGE_FRAME = FULL_FRAME + 1
MODEL_FRAMES = OVERRANGE_FRAME + 2

# an operating point that fails every stepping falls back to a transient, which leaves the slow
# bias lines unsettled
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"could not find a valid modelname|unable to open|no such vector|"
                     r"undefined parameter|too (few|many) parameters|^\s*(\S+)\s*=\s*failed|"
                     r"transient op started")


class SimulationError(records.RecordError):
    pass


def simulation_faults(log):
    """Lines of an ngspice or Icarus log that void its results."""
    return [match.group(0).strip() for match in FAILURE.finditer(log)]


def timing_params(frames, **more):
    values = {
        "cycle": TIMING.cycle_s, "edge": EDGE_S, "frame_cycles": TIMING.frame_cycles,
        "clamp_start": TIMING.clamp_start, "release_cycle": TIMING.release_cycle,
        "clamp_end": TIMING.clamp_end, "inject_start": TIMING.inject_start,
        "inject_end": TIMING.inject_end, "strobe_start": TIMING.strobe_start, "sample_end": TIMING.sample_end,
        "late_inject": TIMING.late_inject, "overrange_reset": TIMING.overrange_reset, "frames": frames,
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
    "reset_level": "V_RESET", "release_step": "RELEASE_STEP",
    "in_resistance": "IN_RESISTANCE", "clamp_current_low": "CLAMP_CURRENT_LOW",
    "clamp_level_low": "CLAMP_LEVEL_LOW", "clamp_current_high": "CLAMP_CURRENT_HIGH",
    "clamp_level_high": "CLAMP_LEVEL_HIGH", "trip_level": "TRIP_LEVEL", "forced_level": "FORCED_LEVEL",
    "chain_gain": "CHAIN_GAIN", "chain_curvature": "CHAIN_CURVATURE", "chain_cubic": "CHAIN_CUBIC",
    "chain_offset": "CHAIN_OFFSET",
}
CELL_PARAMETERS = {"cell_currents": "CELL_CURRENT", "edge_charges": "EDGE_CHARGE", "steer_caps": "STEER_CAP"}
TRANSFER_PARAMETERS = {"transfer_charges": "TRANSFER_CHARGE", "transfer_moves": "TRANSFER_MOVE"}


def run_model(folder, parameters):
    """Run the channel model in Icarus over the model bench's frames, and return its held levels,
    CTIA moves and flags by frame."""
    overrides = {
        **{f"{name}_{cell}": value for key, name in CELL_PARAMETERS.items()
           for cell, value in enumerate(parameters[key])},
        **{f"{name}_{point + 1}": value for key, name in TRANSFER_PARAMETERS.items()
           for point, value in enumerate(parameters[key])},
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
        "STROBE_START": TIMING.strobe_start,
        "LATE_INJECT": TIMING.late_inject,
        "OVERRANGE_RESET": TIMING.overrange_reset,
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
    return tuple(figures.model_levels(ran.stdout, MODEL_FRAMES, kind) for kind in ("level", "move", "flag"))


def measure(folder):
    folder = Path(folder)

    # dac cells, static and on their edges
    run_spice(folder, "model_dac", [])
    currents = figures.cell_currents(records.read_table(folder / "model_dac.txt", 2))
    run_spice(folder, "model_edges", timing_params(DAC_FRAMES["pairs"] + len(figures.PAIRS)))
    dac = figures.dac_pair_charges(figures.read_waves(folder / "model_edges.txt", ["current"]), currents,
                                   DAC_FRAMES["alone"], DAC_FRAMES["pairs"])

    # ctia on bench currents, on each cell and held by its clamp
    run_spice(folder, "model_ctia", timing_params(
        CTIA_FRAMES["clamp_high"] + 1, lit_frame=CTIA_FRAMES["lit"], transfer_frame=CTIA_FRAMES["transfer"],
        cell_frame=CTIA_FRAMES["cell"], background_frame=CTIA_FRAMES["background"], clamp_frame=CTIA_FRAMES["clamp"],
        bench_current=BENCH_CURRENT_A, transfer_low_current=TRANSFER_CURRENTS_A["low"],
        transfer_high_current=TRANSFER_CURRENTS_A["high"], background_current=BACKGROUND_CURRENT_A,
        clamp_low_current=CLAMP_CURRENTS_A["low"], clamp_high_current=CLAMP_CURRENTS_A["high"]))
    ctia_waves = figures.read_waves(folder / "model_ctia.txt", ["ctia_out", "current", "in", "out"])
    ctia = figures.ctia_parameters(ctia_waves, BENCH_CURRENT_A, DARK_FRAME, CTIA_FRAMES["lit"])
    transfer = figures.ctia_transfer(ctia_waves, DARK_FRAME, [CTIA_FRAMES["lit"], CTIA_FRAMES["transfer"],
                                                              CTIA_FRAMES["transfer"] + 1, CTIA_FRAMES["background"]])
    cells = figures.cell_charges(ctia_waves, currents, transfer, DARK_FRAME, CTIA_FRAMES["lit"],
                                 CTIA_FRAMES["cell"], CTIA_FRAMES["background"])
    clamp = figures.clamp_levels(ctia_waves, CTIA_FRAMES["clamp_low"], CTIA_FRAMES["clamp_high"])
    clamp |= {"clamp_current_low": CLAMP_CURRENTS_A["low"], "clamp_current_high": CLAMP_CURRENTS_A["high"]}

    # comparator
    run_spice(folder, "model_trip", timing_params(0, **TRIP))
    trip = figures.trip_level(figures.read_waves(folder / "model_trip.txt", ["ctia_out", "strobe", "flag"]),
                              TRIP["trip_start"], TIMING.frame_cycles * TIMING.cycle_s, TRIP["strobe_count"],
                              (TIMING.frame_cycles - TIMING.strobe_start - 2) * TIMING.cycle_s)

    # follower chain over the move that full code gives at this corner
    full_move = -sum(currents) * TIMING.inject_s / ctia["cint_eff"]
    run_spice(folder, "model_chain", timing_params(
        FORCED_FRAME + 1, reset_level=ctia["reset_level"], release_step=ctia["release_step"],
        full_move=full_move, forced_frame=FORCED_FRAME))
    chain_waves = figures.read_waves(folder / "model_chain.txt", ["out"])
    chain = figures.chain_parameters([fraction * full_move for fraction in CHAIN_FRACTIONS],
                                     [figures.held_level(chain_waves, 1 + point) for point in range(len(CHAIN_FRACTIONS))])

    # the chain run sets the shape, and the offset comes from the ctia run's dark frame, where a
    # real ctia drives the row follower
    ideal_offset = chain["chain_offset"]
    chain["chain_offset"] = figures.dark_offset(ctia_waves, DARK_FRAME, chain)
    forced = figures.held_level(chain_waves, FORCED_FRAME)

    # whole channel on transistors over the test frames
    run_spice(folder, "model_staircase", timing_params(MODEL_FRAMES, first_code_frame=FIRST_CODE_FRAME,
                                                       overrange_frame=OVERRANGE_FRAME))
    channel_waves = figures.read_waves(folder / "model_staircase.txt", ["out", "ctia_out", "in", "flag"])
    transistor_levels = [figures.held_level(channel_waves, frame) for frame in range(MODEL_FRAMES)]
    transistor_flags = figures.frame_flags(channel_waves, MODEL_FRAMES)
    transistor_step = transistor_levels[FULL_FRAME] - transistor_levels[DARK_FRAME]
    codes = slice(FIRST_CODE_FRAME, FULL_FRAME + 1)

    # model in Icarus
    parameters = {"cell_currents": currents, **ctia, **transfer, **cells, "pair_charges": dac["pair_charges"], **clamp,
                  "trip_level": trip["trip_level"], "forced_level": forced, **chain}
    levels, moves, flags = run_model(folder, parameters)
    model_step = levels[FULL_FRAME] - levels[DARK_FRAME]
    lsb = abs(transistor_levels[FULL_FRAME] - transistor_levels[FIRST_CODE_FRAME]) / (figures.CODES - 1)

    return {
        "model_step_v": model_step,
        "transistor_step_v": transistor_step,
        "step_error_pct": figures.error_pct(model_step, transistor_step),
        "levels_lsb": figures.level_difference_lsb(levels[codes], transistor_levels[codes]),
        "inl_lsb": figures.staircase_inl(levels[codes]),
        "transistor_inl_lsb": figures.staircase_inl(transistor_levels[codes]),
        "flag_mismatches": sum(ours != theirs for ours, theirs in zip(flags, transistor_flags)),
        "transistor_flags": sum(transistor_flags),
        "model_forced_v": levels[OVERRANGE_FRAME],
        "transistor_forced_v": transistor_levels[OVERRANGE_FRAME],
        "recovery_lsb": abs(levels[OVERRANGE_FRAME + 1] - transistor_levels[OVERRANGE_FRAME + 1]) / lsb,
        "model_ctia_step_v": moves[FULL_FRAME] - moves[DARK_FRAME],
        "transistor_ctia_step_v": figures.ctia_step(channel_waves, DARK_FRAME, FULL_FRAME),
        **{f"cell{cell}_na": current * 1e9 for cell, current in enumerate(currents)},
        **{f"edge{cell}_fc": value * 1e15 for cell, value in enumerate(cells["edge_charges"])},
        **{f"steer{cell}_ff": value * 1e15 for cell, value in enumerate(cells["steer_caps"])},
        "in_resistance_kohm": cells["in_resistance"] * 1e-3,
        **{f"pair{first}{second}_fc": value * 1e15 for (first, second), value in dac["pair_charges"].items()},
        "cint_eff_ff": ctia["cint_eff"] * 1e15,
        **{f"transfer{point + 1}_mv": move * 1e3 for point, move in enumerate(transfer["transfer_moves"])},
        "reset_level_v": ctia["reset_level"],
        "release_step_mv": ctia["release_step"] * 1e3,
        "clamp_low_v": clamp["clamp_level_low"],
        "clamp_high_v": clamp["clamp_level_high"],
        "trip_v": trip["trip_level"],
        "trip_resolution_mv": trip["trip_resolution"] * 1e3,
        "trip_band_mv": trip["trip_band"] * 1e3,
        "forced_v": forced,
        "chain_gain": chain["chain_gain"],
        "chain_curvature": chain["chain_curvature"],
        "chain_cubic": chain["chain_cubic"],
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
