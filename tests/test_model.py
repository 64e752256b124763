from pathlib import Path

import numpy as np
import pytest

from benches import records
from model import bench as model, figures

CASES = Path(__file__).resolve().parent / "cases" / "model"
TIMING = figures.TEST_FRAME
CYCLE = TIMING.cycle_s
STEP_NS = 1e-9


def frame_time(frames):
    return np.arange(0, frames * TIMING.frame_cycles * CYCLE + STEP_NS / 2, STEP_NS)


def cycle_of(time):
    """Frame number and cycle within the frame of each instant."""
    cycles = time / CYCLE
    return np.floor(cycles / TIMING.frame_cycles), np.mod(cycles, TIMING.frame_cycles)


# ctia record with a known effective Cint

RESET = 1.05
RELEASE = -0.012
CINT = 190e-15
BENCH = 32e-9
LEAK = 0.4e-9
DRIFT = 2e3  # V/s of output drift that no charge into IN explains, as a settling bias line gives


def ctia_record(lit_frame=2, late_charge=0.0):
    """Three frames: the lit one takes the bench current over the injection window, and every
    frame takes a leak, a charge pulse inside the clamp and an output drift. late_charge (C) lands
    in the lit frame after the sample opens."""
    time = frame_time(3)
    frame, cycle = cycle_of(time)
    current = np.where(cycle >= TIMING.release_cycle, LEAK, 0.0)
    current += np.where((cycle >= 11) & (cycle < 12), 5e-15 / CYCLE, 0.0)
    lit = frame == lit_frame
    current += np.where(lit & (cycle >= TIMING.inject_start) & (cycle < TIMING.inject_end), BENCH, 0.0)
    current += np.where(lit & (cycle >= 58) & (cycle < 59), late_charge / CYCLE, 0.0)

    output = np.full_like(time, RESET)
    for number in range(3):
        inside = (frame == number) & (cycle >= TIMING.release_cycle)
        start = TIMING.time(number, TIMING.release_cycle)
        moved = np.cumsum(np.where(inside, current, 0.0)) * STEP_NS
        output = np.where(inside, RESET + RELEASE - moved / CINT - DRIFT * (time - start), output)
    return {"time": time, "ctia_out": output, "current": current}


def test_ctia_parameters_recover_the_effective_cint():
    found = figures.ctia_parameters(ctia_record(), BENCH, dark_frame=1, lit_frame=2)
    assert found["cint_eff"] * 1e15 == pytest.approx(CINT * 1e15, rel=2e-3)
    assert found["reset_level"] == pytest.approx(RESET, abs=1e-9)
    settled = RELEASE - (LEAK * 5 * CYCLE + 5e-15) / CINT - DRIFT * 5 * CYCLE
    assert found["release_step"] == pytest.approx(settled, abs=2e-5)


def test_ctia_charge_after_the_sample_opens_is_left_out():
    # a window that ran to the end of the frame would count these 50 fC
    found = figures.ctia_parameters(ctia_record(late_charge=50e-15), BENCH, dark_frame=1, lit_frame=2)
    assert found["cint_eff"] * 1e15 == pytest.approx(CINT * 1e15, rel=2e-3)


def test_ctia_step_is_full_code_less_dark():
    # leak and drift reach both frames, so only the bench charge is left
    step = figures.ctia_step(ctia_record(), dark_frame=1, full_frame=2)
    assert step == pytest.approx(-BENCH * TIMING.inject_s / CINT, rel=2e-3)
    assert figures.ctia_step(ctia_record(), dark_frame=2, full_frame=1) == pytest.approx(-step)


def test_ctia_frames_swapped_fail():
    with pytest.raises(figures.ModelError):
        figures.ctia_parameters(ctia_record(), BENCH, dark_frame=2, lit_frame=1)


def test_ctia_current_of_the_wrong_sign_fails():
    record = ctia_record()
    record["current"] = -record["current"]
    with pytest.raises(figures.ModelError):
        figures.ctia_parameters(record, BENCH, dark_frame=1, lit_frame=2)


def test_ctia_bench_current_of_another_value_fails():
    with pytest.raises(figures.ModelError):
        figures.ctia_parameters(ctia_record(), 2 * BENCH, dark_frame=1, lit_frame=2)


def test_ctia_window_outside_the_record_fails():
    record = ctia_record()
    short = {name: wave[: len(wave) // 2] for name, wave in record.items()}
    with pytest.raises(figures.ModelError):
        figures.ctia_parameters(short, BENCH, dark_frame=1, lit_frame=2)


# held levels

def held_record(levels):
    """OUT tracks a ramp while the sample switch is closed, rings for 5 cycles after it opens and
    then holds the frame's level."""
    time = frame_time(len(levels))
    frame, cycle = cycle_of(time)
    held = np.array(levels)[np.minimum(frame.astype(int), len(levels) - 1)]
    ringing = 0.02 * np.cos(2 * np.pi * (cycle - TIMING.sample_end))
    out = np.where(cycle < TIMING.sample_end, 1.2 - 0.004 * cycle,
                   np.where(cycle < TIMING.sample_end + 5, held + ringing, held))
    return {"time": time, "out": out}


def test_held_level_is_read_late_in_the_flag():
    waves = held_record([0.87, 0.86, 0.585])
    assert figures.held_level(waves, 2) == pytest.approx(0.585, abs=1e-9)
    assert figures.held_level(waves, 1) == pytest.approx(0.86, abs=1e-9)


def test_full_step_is_full_code_less_dark():
    waves = held_record([0.87, 0.87, 0.585])
    assert figures.full_step(waves, dark_frame=1, full_frame=2) == pytest.approx(-0.285, abs=1e-9)
    assert figures.full_step(waves, dark_frame=2, full_frame=1) == pytest.approx(0.285, abs=1e-9)


# chain fit

MOVES = [0.0, -0.12, -0.24, -0.36, -0.48]


def chain_level(move, curvature=0.03, cubic=0.05):
    return 0.87 + 0.6 * move + curvature * move ** 2 + cubic * move ** 3


def test_chain_fit_in_either_order():
    for order in (MOVES, MOVES[::-1]):
        found = figures.chain_parameters(order, [chain_level(move) for move in order])
        assert found["chain_gain"] == pytest.approx(0.6, rel=1e-9)
        assert found["chain_offset"] == pytest.approx(0.87, rel=1e-9)
        assert found["chain_curvature"] == pytest.approx(0.03, rel=1e-6)
        assert found["chain_cubic"] == pytest.approx(0.05, rel=1e-6)


def test_chain_curvature_sign():
    # a gain that falls towards full scale reads as a positive curvature on falling moves
    falling = figures.chain_parameters(MOVES, [chain_level(move, 0.03, 0.0) for move in MOVES])
    rising = figures.chain_parameters(MOVES, [chain_level(move, -0.03, 0.0) for move in MOVES])
    assert falling["chain_curvature"] > 0 > rising["chain_curvature"]
    assert falling["chain_cubic"] == pytest.approx(0.0, abs=1e-9)


def test_chain_fit_needs_four_moves_and_a_positive_gain():
    with pytest.raises(figures.ModelError):
        figures.chain_parameters([0.0, -0.12, -0.24, -0.24], [0.87, 0.8, 0.7, 0.7])
    with pytest.raises(figures.ModelError):
        figures.chain_parameters(MOVES, [0.87, 0.8, 0.7, 0.6])
    with pytest.raises(figures.ModelError):
        figures.chain_parameters(MOVES[:3], [chain_level(move) for move in MOVES[:3]])
    with pytest.raises(figures.ModelError):
        figures.chain_parameters(MOVES, [0.87 - 0.6 * move for move in MOVES])


# step error

def test_step_error_sign_and_size():
    assert figures.error_pct(-0.2900, -0.2847) == pytest.approx(1.86161, rel=1e-5)
    assert figures.error_pct(-0.2847, -0.2900) == pytest.approx(-1.82759, rel=1e-5)
    assert figures.error_pct(0.5, 0.25) == pytest.approx(100.0)


def test_step_error_without_a_transistor_step_fails():
    with pytest.raises(figures.ModelError):
        figures.error_pct(-0.28, 0.0)
    with pytest.raises(figures.ModelError):
        figures.error_pct(float("nan"), -0.28)


# dac cells

def test_cell_currents_from_the_sweep():
    currents = figures.cell_currents(records.read_table(CASES / "dac_cells.txt", 2))
    nanoamps = [current * 1e9 for current in currents]
    assert nanoamps[0] == pytest.approx(2.0157545945, rel=1e-9)
    assert nanoamps[3] == pytest.approx(8.0630000697, rel=1e-9)
    assert nanoamps[4] == pytest.approx(16.125993646, rel=1e-9)


@pytest.mark.parametrize("name", ["dac_cells_short.txt", "dac_cells_out_of_order.txt", "absent.txt"])
def test_cell_currents_from_a_bad_sweep_fail(name):
    with pytest.raises(records.RecordError):
        figures.cell_currents(records.read_table(CASES / name, 2))


def test_garbled_cell_sweep_fails():
    with pytest.raises(records.RecordError):
        records.read_table(CASES / "dac_cells_garbled.txt", 2)


def test_cell_current_into_the_dac_fails():
    with pytest.raises(figures.ModelError):
        figures.cell_currents([[0, 2e-9], [1, -2e-9], [2, 4e-9], [3, 8e-9], [4, 16e-9]])


# records

def test_wave_record_must_rise_in_time(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 1.0\n2e-9 1.1\n1e-9 1.2\n")
    with pytest.raises(figures.ModelError):
        figures.read_waves(path, ["out"])
    path.write_text("0 1.0 2.0\n1e-9 1.1 2.0\n")
    with pytest.raises(figures.ModelError):
        figures.read_waves(path, ["out"])


# model output

# the model's output at tt as the model bench ran it
LOGGED_DARK = 0.8678844795
LOGGED_FULL = 0.579891374
LOGGED_FULL_MOVE = -0.4826028533
LOGGED_FORCED = 1.829319781e-06
LOGGED_INL = 0.2510


def test_model_levels_from_the_icarus_log():
    text = (CASES / "model_frames.log").read_text()
    levels = figures.model_levels(text, model.MODEL_FRAMES)
    moves = figures.model_levels(text, model.MODEL_FRAMES, kind="move")
    flags = figures.model_levels(text, model.MODEL_FRAMES, kind="flag")
    assert len(levels) == len(moves) == len(flags) == 20
    assert levels[0] == pytest.approx(LOGGED_DARK) and levels[1] == pytest.approx(LOGGED_DARK)
    assert levels[17] == pytest.approx(LOGGED_FULL)
    assert moves[1] == 0 and moves[17] == pytest.approx(LOGGED_FULL_MOVE)
    assert flags == [0] * 18 + [1, 0]
    assert levels[18] == pytest.approx(LOGGED_FORCED)
    assert figures.staircase_inl(levels[2:18]) == pytest.approx(LOGGED_INL, abs=1e-4)


@pytest.mark.parametrize("name", ["model_frames_missing.log", "model_frames_garbled.log"])
def test_bad_model_logs_fail(name):
    with pytest.raises(figures.ModelError):
        figures.model_levels((CASES / name).read_text(), model.MODEL_FRAMES)


def test_model_frame_printed_twice_fails():
    for line in ("level 5 0.7\n", "move 5 -0.1\n", "flag 5 1\n"):
        text = (CASES / "model_frames.log").read_text() + line
        with pytest.raises(figures.ModelError):
            figures.model_levels(text, model.MODEL_FRAMES, kind=line.split()[0])


def test_three_unit_cell_staircase():
    # units 1, 2, 3 and 8 on top of the always-on unit; code 11 sits 11/14 LSB off the line
    weights = (1, 2, 3, 8)
    levels = [1 + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(16)]
    assert figures.staircase_inl(levels) == pytest.approx(11 / 14)
    assert figures.staircase_inl([-level for level in levels]) == pytest.approx(11 / 14)
    with pytest.raises(figures.ModelError):
        figures.staircase_inl(levels[:15])


# simulation logs

def test_clean_ngspice_log_has_no_fault():
    assert model.simulation_faults((CASES / "ngspice_clean.log").read_text()) == []


def test_aborted_ngspice_log_fails():
    assert model.simulation_faults((CASES / "ngspice_timestep.log").read_text())
    assert model.simulation_faults("Error: no such vector b\n  in term: v(b)\n")
    assert model.simulation_faults("Warning: source stepping failed\nNote: Transient op started\n")


# the model in Icarus with distinct parameters, against its own equations

MODEL_CURRENTS = [2.1e-9, 1.9e-9, 4.3e-9, 7.7e-9, 16.4e-9]
MODEL_PARAMETERS = {
    "cell_currents": MODEL_CURRENTS, "edge_charges": [0.7e-15, 0.5e-15, 0.4e-15, 0.2e-15, -0.3e-15],
    "steer_caps": [30e-15, 36e-15, 40e-15, 55e-15, 125e-15], "in_resistance": 2.0e5,
    "pair_charges": {pair: (pair[0] + 1) * 0.1e-15 - pair[1] * 0.02e-15 for pair in figures.PAIRS},
    "transfer_charges": [20e-15, 45e-15, 70e-15, 100e-15], "transfer_moves": [-0.108, -0.243, -0.38, -0.55],
    "reset_level": 1.0, "release_step": -0.012,
    "clamp_current_low": 64e-9, "clamp_level_low": 0.17, "clamp_current_high": 3.2e-6, "clamp_level_high": 0.05,
    "trip_level": 0.3, "forced_level": 0.004, "chain_gain": 0.61, "chain_curvature": 0.04, "chain_cubic": 0.07,
    "chain_offset": 0.9,
}


def expected_charge(code, parameters):
    cells = [0] + [bit + 1 for bit in range(4) if code >> bit & 1]
    currents = parameters["cell_currents"]
    total = sum(currents[cell] for cell in cells)
    charge = total * TIMING.inject_s
    for cell in cells:
        charge += (parameters["edge_charges"][cell]
                   - parameters["steer_caps"][cell] * parameters["in_resistance"] * (total - currents[cell]))
    return charge + sum(value for pair, value in parameters["pair_charges"].items() if set(pair) <= set(cells))


def clamp_floor(current, parameters):
    slope = ((parameters["clamp_level_high"] - parameters["clamp_level_low"])
             / np.log(parameters["clamp_current_high"] / parameters["clamp_current_low"]))
    return parameters["clamp_level_low"] + slope * np.log(current / parameters["clamp_current_low"])


def test_model_run_follows_its_parameters(tmp_path):
    levels, moves, flags = model.run_model(tmp_path, MODEL_PARAMETERS)
    assert levels[0] == pytest.approx(0.9, abs=1e-9) and levels[1] == pytest.approx(0.9, abs=1e-9)
    assert moves[1] == pytest.approx(0.0, abs=1e-12)
    for code in range(16):
        move = figures.transfer_move(MODEL_PARAMETERS, expected_charge(code, MODEL_PARAMETERS))
        assert moves[2 + code] * 1e3 == pytest.approx(move * 1e3, abs=1e-6)
        level = 0.9 + 0.61 * move + 0.04 * move ** 2 + 0.07 * move ** 3
        assert levels[2 + code] * 1e3 == pytest.approx(level * 1e3, abs=1e-6)


def test_model_flags_the_overrange_frame_alone(tmp_path):
    # the overrange frame holds the ctia at the clamp's level for full code, under the trip level
    levels, moves, flags = model.run_model(tmp_path, MODEL_PARAMETERS)
    assert flags == [0] * 18 + [1, 0]
    assert levels[18] == pytest.approx(0.004, abs=1e-12)
    # the flag closes the clamp, so X follows the ctia output
    assert moves[18] == pytest.approx(0.0, abs=1e-12)
    assert levels[19] == pytest.approx(levels[2], abs=1e-9)


def test_model_without_a_trip_holds_the_clamp_level(tmp_path):
    # a trip level under the clamp's level leaves every flag low and the frame unforced, held where
    # the clamp stopped the ctia
    levels, moves, flags = model.run_model(tmp_path, MODEL_PARAMETERS | {"trip_level": 0.1})
    assert flags == [0] * 20
    assert levels[18] != pytest.approx(0.004, abs=0.1)


def test_model_stops_at_the_clamp_level_of_its_current(tmp_path):
    # clamp levels near the reset level stop the codes at a level that rises as their current falls
    parameters = MODEL_PARAMETERS | {"clamp_level_low": 0.6, "clamp_level_high": 0.4, "trip_level": 0.0}
    levels, moves, flags = model.run_model(tmp_path, parameters)
    clipped = 0
    for code in range(16):
        cells = [0] + [bit + 1 for bit in range(4) if code >> bit & 1]
        current = sum(MODEL_CURRENTS[cell] for cell in cells)
        free = figures.transfer_move(parameters, expected_charge(code, parameters))
        held = clamp_floor(current, parameters) - (1.0 - 0.012)
        clipped += held > free
        assert moves[2 + code] * 1e3 == pytest.approx(max(free, held) * 1e3, abs=1e-6)
    assert 0 < clipped < 16
    # the steeper the clamp, the higher the code it stops
    higher = model.run_model(tmp_path, parameters | {"clamp_level_high": 0.3})[1]
    assert higher[17] > moves[17]


# cells in the ctia run, with known edge charges and steered capacitances

CELL_CURRENTS = [2.0e-9, 2.1e-9, 3.9e-9, 8.2e-9, 15.8e-9]
EDGES = [0.7e-15, 0.6e-15, 0.45e-15, 0.25e-15, -0.3e-15]
STEER = [30e-15, 35e-15, 40e-15, 55e-15, 120e-15]
RESISTANCE = 2.0e5
VREF = 1.066
BACKGROUND = 16e-9
CELL_FRAMES = {"lit": 2, "cell": 3, "background": 8}
LINEAR = {"transfer_charges": [0.1 * CINT, 0.2 * CINT], "transfer_moves": [-0.1, -0.2]}


def cell_record(edges=EDGES, steer=STEER, frames=14):
    """Every frame after the release integrates the bench current and the cells of its frame, and a
    frame's cells add their edge charge less what their steered nodes keep at the end of the window,
    where IN sits RESISTANCE times the input current above VREF."""
    time = frame_time(frames)
    frame, cycle = cycle_of(time)
    window = (cycle >= TIMING.inject_start) & (cycle < TIMING.inject_end)
    bench = np.zeros_like(time)
    bench += np.where((frame == CELL_FRAMES["lit"]) & window, BENCH, 0.0)
    bench += np.where((frame >= CELL_FRAMES["background"]) & window, BACKGROUND, 0.0)
    cells = np.zeros_like(time)
    edge = np.zeros_like(time)
    for cell, current in enumerate(CELL_CURRENTS):
        for first in (CELL_FRAMES["cell"], CELL_FRAMES["background"] + 1):
            on = frame == first + cell
            cells += np.where(on & window, current, 0.0)
            other = BACKGROUND if first > CELL_FRAMES["cell"] else 0.0
            kept = edges[cell] - steer[cell] * RESISTANCE * other
            edge += np.where(on & (cycle >= TIMING.inject_end) & (cycle < TIMING.inject_end + 1), kept / CYCLE, 0.0)
    output = np.full_like(time, RESET)
    for number in range(frames):
        inside = (frame == number) & (cycle >= TIMING.release_cycle)
        moved = np.cumsum(np.where(inside, bench + cells + edge, 0.0)) * STEP_NS
        output = np.where(inside, RESET + RELEASE - moved / CINT, output)
    return {"time": time, "ctia_out": output, "current": bench, "in": VREF + RESISTANCE * (bench + cells)}


def test_in_resistance_from_the_lit_frame():
    record = cell_record()
    assert figures.in_resistance(record, 1, 2) * 1e-3 == pytest.approx(RESISTANCE * 1e-3, rel=1e-6)
    with pytest.raises(figures.ModelError):
        figures.in_resistance(record, 2, 1)


def test_cell_charges_recover_edges_and_steered_capacitance():
    found = figures.cell_charges(cell_record(), CELL_CURRENTS, LINEAR, 1, 2, 3, 8)
    assert found["in_resistance"] * 1e-3 == pytest.approx(RESISTANCE * 1e-3, rel=1e-6)
    for cell in range(5):
        assert found["edge_charges"][cell] * 1e15 == pytest.approx(EDGES[cell] * 1e15, abs=2e-3)
        assert found["steer_caps"][cell] * 1e15 == pytest.approx(STEER[cell] * 1e15, abs=0.5)


def test_cell_charges_follow_the_cells():
    # swapped edges and a steered capacitance of the other sign come out as such
    found = figures.cell_charges(cell_record(EDGES[::-1], [-value for value in STEER]), CELL_CURRENTS, LINEAR,
                                 1, 2, 3, 8)
    for cell in range(5):
        assert found["edge_charges"][cell] * 1e15 == pytest.approx(EDGES[4 - cell] * 1e15, abs=2e-3)
        assert found["steer_caps"][cell] * 1e15 == pytest.approx(-STEER[cell] * 1e15, abs=0.5)


def test_cell_charges_need_the_background_and_the_whole_record():
    record = cell_record()
    with pytest.raises(figures.ModelError):
        figures.cell_charges(record, CELL_CURRENTS, LINEAR, 1, 2, 3, 0)
    short = {name: wave[: len(wave) * 12 // 14] for name, wave in record.items()}
    with pytest.raises(figures.ModelError):
        figures.cell_charges(short, CELL_CURRENTS, LINEAR, 1, 2, 3, 8)


# ctia transfer

BENDING = 0.04  # 1/V of extra move per volt of move, as the clamp adds capacitance near the bottom


def transfer_record(currents):
    """Frame 1 is dark and frame 2 + n takes currents[n] over the injection window; the output
    moves by u + BENDING u^2 for a linear move u."""
    time = frame_time(2 + len(currents))
    frame, cycle = cycle_of(time)
    window = (cycle >= TIMING.inject_start) & (cycle < TIMING.inject_end)
    bench = np.zeros_like(time)
    for number, current in enumerate(currents):
        bench += np.where((frame == 2 + number) & window, current, 0.0)
    output = np.full_like(time, RESET)
    for number in range(2 + len(currents)):
        inside = (frame == number) & (cycle >= TIMING.release_cycle)
        linear = np.cumsum(np.where(inside, bench, 0.0)) * STEP_NS / CINT
        output = np.where(inside, RESET + RELEASE - linear - BENDING * linear ** 2, output)
    return {"time": time, "ctia_out": output, "current": bench}


def test_transfer_follows_the_bend_in_any_frame_order():
    currents = [24e-9, 8e-9, 32e-9, 16e-9]
    found = figures.ctia_transfer(transfer_record(currents), 1, [2, 3, 4, 5])
    assert found == figures.ctia_transfer(transfer_record(currents), 1, [5, 4, 3, 2])
    for charge_in, move in zip(found["transfer_charges"], found["transfer_moves"]):
        linear = charge_in / CINT
        assert move * 1e3 == pytest.approx(-(linear + BENDING * linear ** 2) * 1e3, abs=2e-3)
    assert [charge_in * 1e15 for charge_in in found["transfer_charges"]] == pytest.approx(
        [current * TIMING.inject_s * 1e15 for current in sorted(currents)], abs=0.05)


def test_transfer_needs_rising_charge_and_falling_moves():
    with pytest.raises(figures.ModelError):
        figures.ctia_transfer(transfer_record([8e-9, 8e-9]), 1, [2, 3])
    record = transfer_record([8e-9, 16e-9])
    rising = record | {"ctia_out": 2 * RESET - record["ctia_out"]}
    with pytest.raises(figures.ModelError):
        figures.ctia_transfer(rising, 1, [2, 3])


def test_transfer_and_its_inverse():
    transfer = {"transfer_charges": [20e-15, 40e-15], "transfer_moves": [-0.1, -0.22]}
    assert figures.transfer_move(transfer, 10e-15) == pytest.approx(-0.05)
    assert figures.transfer_move(transfer, 30e-15) == pytest.approx(-0.16)
    assert figures.transfer_move(transfer, 60e-15) == pytest.approx(-0.34)
    assert figures.transfer_move(transfer, -10e-15) == pytest.approx(0.05)
    for charge_in in (-10e-15, 10e-15, 30e-15, 60e-15):
        move = figures.transfer_move(transfer, charge_in)
        assert figures.transfer_charge(transfer, move) * 1e15 == pytest.approx(charge_in * 1e15, abs=1e-9)


# anti-blooming clamp in the ctia run

def clamp_record(low=0.165, high=0.052, settle_cycles=4):
    """Frames 1 and 2 fall to the clamp's level at their current some cycles after the release."""
    time = frame_time(3)
    frame, cycle = cycle_of(time)
    output = np.full_like(time, RESET)
    for number, level in ((1, low), (2, high)):
        fall = np.clip((cycle - TIMING.release_cycle) / settle_cycles, 0, 1)
        output = np.where(frame == number, RESET - (RESET - level) * fall, output)
    return {"time": time, "ctia_out": output}


def test_clamp_levels_before_the_strobe():
    found = figures.clamp_levels(clamp_record(), 1, 2)
    assert found["clamp_level_low"] == pytest.approx(0.165, abs=1e-9)
    assert found["clamp_level_high"] == pytest.approx(0.052, abs=1e-9)


def test_clamp_levels_in_the_wrong_order_fail():
    with pytest.raises(figures.ModelError):
        figures.clamp_levels(clamp_record(), 2, 1)


def test_clamp_level_still_falling_fails():
    with pytest.raises(figures.ModelError):
        figures.clamp_levels(clamp_record(settle_cycles=45), 1, 2)


# comparator trip level

TRIP_START = 2e-6
TRIP_PERIOD = 6.4e-6
TRIP_DELAY = 1.2e-6


def trip_record(decisions, top=0.30, step=1e-3):
    """CTIA output falling one step a strobe, and the flag high over each strobe that trips."""
    time = np.arange(0, TRIP_START + len(decisions) * TRIP_PERIOD, 10e-9)
    strobe = np.floor((time - TRIP_START) / TRIP_PERIOD).astype(int)
    inside = (strobe >= 0) & (strobe < len(decisions))
    phase = time - TRIP_START - strobe * TRIP_PERIOD
    high = np.array(decisions)[np.clip(strobe, 0, len(decisions) - 1)]
    flag = np.where(inside & (phase > 20e-9) & (phase < 1.4e-6) & high, 1.0, 0.0)
    ctia_out = top - step * np.clip((time - TRIP_START) / TRIP_PERIOD, 0, None)
    return {"time": time, "ctia_out": ctia_out, "flag": flag, "strobe": np.zeros_like(time)}


def test_trip_level_between_the_last_low_and_first_high_flag():
    decisions = [0] * 12 + [1] * 8
    found = figures.trip_level(trip_record(decisions), TRIP_START, TRIP_PERIOD, 20, TRIP_DELAY)
    assert found["trip_level"] == pytest.approx(0.30 - 11.5e-3, abs=1e-6)
    assert found["trip_resolution"] == pytest.approx(1e-3, abs=1e-6)
    assert found["trip_band"] == pytest.approx(0.0, abs=1e-9)


def test_trip_level_takes_the_first_trip_and_reports_the_band():
    decisions = [0] * 8 + [1, 0, 0, 1, 0, 1] + [1] * 6
    found = figures.trip_level(trip_record(decisions), TRIP_START, TRIP_PERIOD, 20, TRIP_DELAY)
    assert found["trip_level"] == pytest.approx(0.30 - 7.5e-3, abs=1e-6)
    assert found["trip_band"] == pytest.approx(4e-3, abs=1e-6)


@pytest.mark.parametrize("decisions", [[0] * 20, [1] * 20, [1] + [0] * 10 + [1] * 9, [0] * 10 + [1] * 9 + [0]])
def test_trip_level_without_one_clear_crossing_fails(decisions):
    with pytest.raises(figures.ModelError):
        figures.trip_level(trip_record(decisions), TRIP_START, TRIP_PERIOD, 20, TRIP_DELAY)


def test_trip_level_of_a_rising_ramp_or_an_undecided_flag_fails():
    record = trip_record([0] * 10 + [1] * 10)
    rising = record | {"ctia_out": record["ctia_out"][::-1]}
    with pytest.raises(figures.ModelError):
        figures.trip_level(rising, TRIP_START, TRIP_PERIOD, 20, TRIP_DELAY)
    undecided = record | {"flag": record["flag"] * 0.5}
    with pytest.raises(figures.ModelError):
        figures.trip_level(undecided, TRIP_START, TRIP_PERIOD, 20, TRIP_DELAY)


# flags of the transistor run

def test_frame_flags_over_the_flag():
    time = frame_time(4)
    frame, cycle = cycle_of(time)
    # frame 2 flags; frame 1 carries a spike before the flag, which is not read
    flag = np.where((frame == 2) & (cycle >= 50), 1.0, 0.0) + np.where((frame == 1) & (cycle >= 50) & (cycle < 52), 1.0, 0.0)
    assert figures.frame_flags({"time": time, "flag": flag}, 4) == [0, 0, 1, 0]
    with pytest.raises(figures.ModelError):
        figures.frame_flags({"time": time, "flag": flag * 0.5}, 4)


# cell pairs in the dac run

PAIR_EDGES = [0.55e-15, 0.47e-15, 0.39e-15, 0.32e-15, 0.25e-15]
PAIR_CHARGES = {pair: (0.2e-15 if pair[1] == pair[0] + 1 else -0.01e-15) * (1 + pair[0]) for pair in figures.PAIRS}
IDLE = 5e-12


def pair_record(frames=16, pairs=PAIR_CHARGES):
    """The cells of each frame inject over the window, a frame's extra charge arrives as a spike at
    the window's end, and a steady idle current flows into OUT throughout."""
    time = frame_time(frames)
    frame, cycle = cycle_of(time)
    window = (cycle >= TIMING.inject_start) & (cycle < TIMING.inject_end)
    spike = (cycle >= TIMING.inject_end) & (cycle < TIMING.inject_end + 1)
    groups = [[cell] for cell in range(5)] + [list(pair) for pair in figures.PAIRS]
    current = np.full_like(time, IDLE)
    for number, group in enumerate(groups):
        on = frame == 1 + number
        extra = sum(PAIR_EDGES[cell] for cell in group) + (pairs[tuple(group)] if len(group) == 2 else 0.0)
        current += np.where(on & window, sum(CELL_CURRENTS[cell] for cell in group), 0.0)
        current += np.where(on & spike, extra / CYCLE, 0.0)
    return {"time": time, "current": current}


def test_pair_charges_from_the_dac_run():
    found = figures.dac_pair_charges(pair_record(), CELL_CURRENTS, 1, 6)
    for cell in range(5):
        assert found["dac_edge_charges"][cell] * 1e15 == pytest.approx(PAIR_EDGES[cell] * 1e15, abs=1e-3)
    for pair in figures.PAIRS:
        assert found["pair_charges"][pair] * 1e15 == pytest.approx(PAIR_CHARGES[pair] * 1e15, abs=1e-3)


def test_pair_charges_of_an_unsettled_dac_fail():
    # the cells' currents in the run must be those of the dc run
    with pytest.raises(figures.ModelError):
        figures.dac_pair_charges(pair_record(), [1.05 * current for current in CELL_CURRENTS], 1, 6)


def test_pair_charges_of_a_short_run_fail():
    record = {name: wave[: len(wave) * 14 // 16] for name, wave in pair_record().items()}
    with pytest.raises(figures.ModelError):
        figures.dac_pair_charges(record, CELL_CURRENTS, 1, 6)


# levels code by code

def test_level_difference_in_transistor_lsb():
    transistors = [0.85 - 0.018 * code for code in range(16)]
    model = list(transistors)
    model[3] += 0.0009
    model[11] -= 0.0018
    assert figures.level_difference_lsb(model, transistors) == pytest.approx(0.1, rel=1e-9)
    swapped = list(transistors)
    swapped[3] -= 0.0018
    swapped[11] += 0.0009
    assert figures.level_difference_lsb(swapped, transistors) == pytest.approx(0.1, rel=1e-9)
    # the lsb is the transistors' own, so a model of twice the slope reads 15 LSB at code 15
    doubled = [0.85 - 0.036 * code for code in range(16)]
    assert figures.level_difference_lsb(doubled, transistors) == pytest.approx(15.0, rel=1e-9)


def test_level_difference_needs_sixteen_levels_and_a_step():
    levels = [0.85 - 0.018 * code for code in range(16)]
    with pytest.raises(figures.ModelError):
        figures.level_difference_lsb(levels[:15], levels)
    with pytest.raises(figures.ModelError):
        figures.level_difference_lsb(levels, [0.85] * 16)
