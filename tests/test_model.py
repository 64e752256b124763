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

def test_chain_fit_in_either_order():
    moves = [0.0, -0.24, -0.48]
    levels = [0.87 + 0.6 * move for move in moves]
    for order in (moves, moves[::-1]):
        found = figures.chain_parameters(order, [0.87 + 0.6 * move for move in order])
        assert found["chain_gain"] == pytest.approx(0.6, rel=1e-9)
        assert found["chain_offset"] == pytest.approx(0.87, rel=1e-9)
    assert figures.chain_parameters(moves, levels)["chain_gain"] > 0


def test_chain_fit_needs_two_moves_and_a_positive_gain():
    with pytest.raises(figures.ModelError):
        figures.chain_parameters([-0.24, -0.24], [0.7, 0.7])
    with pytest.raises(figures.ModelError):
        figures.chain_parameters([0.0, -0.48], [0.87])
    with pytest.raises(figures.ModelError):
        figures.chain_parameters([0.0, -0.48], [0.87, 1.158])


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

def test_model_levels_from_the_icarus_log():
    levels = figures.model_levels((CASES / "model_frames.log").read_text(), model.MODEL_FRAMES)
    assert len(levels) == 18
    assert levels[0] == pytest.approx(0.8691482277)
    assert levels[1] == pytest.approx(0.5848344291)
    assert figures.staircase_inl(levels[2:]) < 1e-4


@pytest.mark.parametrize("name", ["model_frames_missing.log", "model_frames_garbled.log"])
def test_bad_model_logs_fail(name):
    with pytest.raises(figures.ModelError):
        figures.model_levels((CASES / name).read_text(), model.MODEL_FRAMES)


def test_model_frame_printed_twice_fails():
    text = (CASES / "model_frames.log").read_text() + "level 5 0.7\n"
    with pytest.raises(figures.ModelError):
        figures.model_levels(text, model.MODEL_FRAMES)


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


# the model in Icarus with distinct parameters, against its own equations

def test_model_run_follows_its_parameters(tmp_path):
    currents = [2.1e-9, 1.9e-9, 4.3e-9, 7.7e-9, 16.4e-9]
    parameters = {"cell_currents": currents, "cint_eff": 185e-15, "reset_level": 1.0,
                  "release_step": -0.012, "chain_gain": 0.61, "chain_offset": 0.9}
    levels = model.run_model(tmp_path, parameters)
    volts_per_amp = 0.61 * TIMING.inject_s / 185e-15
    assert levels[0] == pytest.approx(0.9, abs=1e-9)
    assert levels[1] - levels[0] == pytest.approx(-volts_per_amp * sum(currents), rel=1e-6)
    for code in range(16):
        injected = currents[0] + sum(currents[bit + 1] for bit in range(4) if code >> bit & 1)
        assert levels[2 + code] == pytest.approx(0.9 - volts_per_amp * injected, rel=1e-6)
