import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import channel_post

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
CYCLE = 100e-9
STEP_VOLTS = -0.03
OVERRANGE = "overrange"


def staircase(errors=None):
    """Held levels by code, falling 30 mV a code, with INL errors in LSB."""
    levels = [0.9 + STEP_VOLTS * code for code in range(16)]
    for code, error in (errors or {}).items():
        levels[code] += error * STEP_VOLTS
    return levels


def write_record(folder, frames, levels, name="channel.txt", flags=None, with_ovr=True):
    """Write the deck's wrdata format for a list of (test, code) frames after a reset.

    OUT ramps while the flag is low and holds the code's level only while the
    flag is high, so a level taken at the wrong flag edge reads the ramp. An
    overrange frame injects full code in every cycle and holds 0 V; OVR is high
    from its strobe unless `flags` says otherwise for a frame's position.
    """
    states = [(False, 0, 0.8, False)] * 7
    for position, (test, code, *offset) in enumerate(frames):
        flag_start = 56 if test else 47
        overrange = code == OVERRANGE
        held = (0.0 if overrange else levels[code]) + sum(offset)
        raised = (flags or {}).get(position, overrange)
        for cycle in range(64):
            flag = cycle >= flag_start
            if overrange:
                inject = 15
            else:
                inject = code if test and 16 <= cycle <= 45 else 0
            out = held if flag and test else 1.2 - 0.004 * cycle
            states.append((flag, inject, out, raised and cycle >= 50))
    states.append((False, 0, 1.2, False))

    time = np.arange(3e-9, len(states) * CYCLE, 10e-9)
    rows = []
    for moment in time:
        flag, inject, out, ovr = states[int(moment // CYCLE)]
        bits = [VDD * ((inject >> bit) & 1) for bit in range(4)]
        rows.append([out, VDD * flag] + bits + ([VDD * ovr] if with_ovr else []))
    path = Path(folder) / name
    with open(path, "w") as handle:
        for moment, values in zip(time, rows):
            handle.write(" ".join(f"{moment:.9e} {value:.9e}" for value in values) + "\n")
    return path


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/channel_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return values


def wrap_frames(first_code=0, count=17):
    """Coded test frames in order, with the overrange frame after every code 15 that is followed."""
    frames = []
    for index in range(count):
        code = (first_code + index) % 16
        frames.append((True, code))
        if code == 15 and index < count - 1:
            frames.append((True, OVERRANGE))
    return frames


def test_known_staircase(tmp_path):
    levels = staircase({6: 0.3})
    write_record(tmp_path, [(False, 0)] + wrap_frames(), levels)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["inl_lsb"] == pytest.approx(0.3, abs=1e-4)
    assert values["transimpedance_mohm"] == pytest.approx(-15.0, rel=1e-4)
    assert values["frames"] == 17
    assert values["level_code0_v"] == pytest.approx(levels[0], abs=1e-6)
    assert values["level_code15_v"] == pytest.approx(levels[15], abs=1e-6)


@pytest.mark.parametrize("errors", [{3: 0.35, 12: -0.2}, {3: 0.2, 12: -0.35}, {3: -0.35, 12: 0.2}, {3: -0.2, 12: 0.35}])
def test_worst_error_at_a_low_or_a_high_code(tmp_path, errors):
    write_record(tmp_path, [(False, 0)] + wrap_frames(), staircase(errors))
    result = channel_post.measure(channel_post.read_record(tmp_path / "channel.txt", channel_post.CHANNEL_COLUMNS))
    assert result["inl_lsb"] == pytest.approx(0.35, abs=1e-4)


def test_frames_in_wrap_order(tmp_path):
    # the first test frame is disturbed and must be left out
    levels = staircase({9: -0.1})
    frames = wrap_frames(first_code=9, count=18)
    frames[0] = (True, 9, 0.5 * STEP_VOLTS)
    write_record(tmp_path, [(False, 0), (False, 0)] + frames, levels)
    result = channel_post.measure(channel_post.read_record(tmp_path / "channel.txt", channel_post.CHANNEL_COLUMNS))
    assert result["frames"] == 18
    assert result["inl_lsb"] == pytest.approx(0.1, abs=1e-4)
    assert result["level_code0_v"] == pytest.approx(levels[0], abs=1e-6)


def test_level_is_taken_before_the_flag_falls(tmp_path):
    levels = staircase()
    write_record(tmp_path, [(False, 0)] + wrap_frames(), levels)
    frames = channel_post.find_frames(channel_post.read_record(tmp_path / "channel.txt", channel_post.CHANNEL_COLUMNS))
    assert [frame["overrange"] for frame in frames if frame["test"]] == [False] * 16 + [True, False]
    tests = [frame for frame in frames if frame["test"] and not frame["overrange"]]
    assert [frame["code"] for frame in tests] == list(range(16)) + [0]
    for frame in tests:
        assert frame["level"] == pytest.approx(levels[frame["code"]], abs=1e-6)
        assert frame["fall"] - frame["rise"] == pytest.approx(8 * CYCLE, abs=20e-9)


def test_detector_frames_are_not_counted(tmp_path):
    write_record(tmp_path, [(False, 0)] + wrap_frames(count=15) + [(False, 0), (False, 0)], staircase())
    frames = channel_post.find_frames(channel_post.read_record(tmp_path / "channel.txt", channel_post.CHANNEL_COLUMNS))
    assert [frame["test"] for frame in frames] == [True] * 15 + [False, False]
    with pytest.raises(channel_post.ChannelError):
        channel_post.measure(channel_post.read_record(tmp_path / "channel.txt", channel_post.CHANNEL_COLUMNS))


def test_repeated_code_fails(tmp_path):
    frames = [(False, 0)] + wrap_frames()
    frames[10] = (True, frames[9][1])
    write_record(tmp_path, frames, staircase())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "repeated" in result.stderr


@pytest.mark.parametrize("frames", [wrap_frames(count=16), [(False, 0)] + wrap_frames(count=15)])
def test_short_record_fails(tmp_path, frames):
    write_record(tmp_path, frames, staircase())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "benches/channel_post.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("damage", ["word", "columns", "nan", "empty", "time"])
def test_garbled_file_fails(tmp_path, damage):
    path = write_record(tmp_path, [(False, 0)] + wrap_frames(), staircase())
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[500] = lines[500].replace(lines[500].split()[1], "1.2.3", 1)
    elif damage == "columns":
        lines[500] = " ".join(lines[500].split()[:-2])
    elif damage == "nan":
        fields = lines[500].split()
        fields[3] = "nan"
        lines[500] = " ".join(fields)
    elif damage == "empty":
        lines = []
    elif damage == "time":
        fields = lines[500].split()
        fields[4] = "1.0"
        lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def overrange_figures(folder, frames, levels, **options):
    write_record(folder, frames, levels, **options)
    return channel_post.measure_overrange(channel_post.read_record(Path(folder) / "channel.txt", channel_post.CHANNEL_COLUMNS))


def test_overrange_frame_is_skipped_and_flagged(tmp_path):
    figures = overrange_figures(tmp_path, [(False, 0)] + wrap_frames(), staircase())
    assert figures["test_false_flags"] == 0
    assert figures["test_missed_flags"] == 0
    assert figures["test_recovery_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["overrange_level_v"] == pytest.approx(0.0, abs=1e-9)


def test_code_zero_after_the_overrange_frame_in_both_signs(tmp_path):
    frames = [(False, 0)] + wrap_frames()
    for shift in (0.4, -0.4):
        frames[-1] = (True, 0, shift * STEP_VOLTS)
        figures = overrange_figures(tmp_path, frames, staircase())
        # the shifted code-0 frame is also the staircase's end point, so it sets the lsb too
        assert figures["test_recovery_lsb"] == pytest.approx(0.4 * 15 / (15 - shift), abs=1e-3)


def test_flags_counted_on_coded_and_overrange_frames(tmp_path):
    frames = [(False, 0)] + wrap_frames()
    overrange = frames.index((True, OVERRANGE))
    figures = overrange_figures(tmp_path, frames, staircase(), flags={overrange: False, 3: True, 9: True})
    assert figures["test_missed_flags"] == 1
    assert figures["test_false_flags"] == 2


def test_record_without_an_overrange_frame_fails(tmp_path):
    frames = [(False, 0)] + [(True, code % 16) for code in range(17)]
    with pytest.raises(channel_post.ChannelError, match="no overrange"):
        overrange_figures(tmp_path, frames, staircase())


def test_record_without_the_ovr_column_fails(tmp_path):
    write_record(tmp_path, [(False, 0)] + wrap_frames(), staircase(), with_ovr=False)
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "columns" in result.stderr
