"""Detector-mode gain against the bare channel's test staircase, the held level over the flag, and overrange frames."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import channel_post, records  # noqa: E402

TEST_CODES = tuple(range(16))
STEP_AMPS = 2e-9
# photocurrents of the detector frames, as multiples of full scale (32 nA)
DETECTOR_SCHEDULE = (0, 1, 2, 10, 0, 1, 60)
FULL_SCALE_AMPS = 32e-9
LEVEL_NAMES = {0: "dark", 1: "full_scale", 2: "twice_full_scale", 10: "ten_full_scale", 60: "sixty_full_scale"}
# both channels hang on the same sequencer lines, so their flags must agree to within the drivers' skew
FLAG_SKEW_LIMIT = 5e-9


DetectorError = records.RecordError


def read_photocurrent(path):
    return np.array(records.read_table(path, 2, least_rows=2)).T


def read_copies(path):
    values = records.read_named(path, ("copy_code0_a", "copy_code15_a"))
    if values["copy_code15_a"] <= values["copy_code0_a"]:
        raise DetectorError(f"{path}: the code 15 copy does not carry more current than the code 0 copy")
    return values


def staircase_frames(frames, name):
    tests = [frame for frame in frames if frame["test"]]
    codes = [frame["code"] for frame in tests]
    if codes != list(TEST_CODES):
        raise DetectorError(f"test frames of the {name} carry codes {codes}, expected {list(TEST_CODES)}")
    return tests


def rise_level(record, frame):
    return float(np.interp(frame["rise"], record["time"], record["out"]))


def early_departure(record, frame):
    """Largest distance of OUT from its late level between the flag's rise and the late half of the flag."""
    time = record["time"]
    end = frame["fall"] - 0.5 * (frame["fall"] - frame["rise"])
    inside = (time > frame["rise"]) & (time < end)
    points = np.concatenate(([frame["rise"]], time[inside], [end]))
    wave = np.interp(points, time, record["out"])
    return float(np.abs(wave - frame["level"]).max())


def measure(record, bare, photo_time, photo_current, copies):
    frames = channel_post.find_frames(record)
    bare_frames = channel_post.find_frames(bare)
    if len(frames) != len(bare_frames):
        raise DetectorError(f"{len(frames)} frames on the detector channel against {len(bare_frames)} on the bare channel")
    skew = max(abs(ours["rise"] - theirs["rise"]) for ours, theirs in zip(frames, bare_frames))
    if skew > FLAG_SKEW_LIMIT:
        raise DetectorError(f"the flags of the two channels differ by {skew:.3g} s, so they did not run on one sequencer")

    bare_tests = staircase_frames(bare_frames, "bare channel")
    attached_tests = staircase_frames(frames, "detector channel")
    after = [frame for frame in frames if not frame["test"] and frame["rise"] > attached_tests[-1]["fall"]]
    if len(after) != len(DETECTOR_SCHEDULE):
        raise DetectorError(f"{len(after)} detector frames after the test frames, expected {len(DETECTOR_SCHEDULE)}")

    # photocurrent of each detector frame, read in its integration window
    currents = []
    for frame in after:
        window = (photo_time > frame["start"] + 1.5e-6) & (photo_time < frame["rise"])
        if not np.any(window):
            raise DetectorError(f"no photocurrent samples in the frame starting at {frame['start']:.4g} s")
        currents.append(float(photo_current[window].mean()))
    for current, multiple in zip(currents, DETECTOR_SCHEDULE):
        if abs(current - multiple * FULL_SCALE_AMPS) > 0.01 * FULL_SCALE_AMPS:
            raise DetectorError(f"photocurrents {currents} do not follow the schedule {DETECTOR_SCHEDULE} of full scale")

    # end-point slope of the whole staircase, as the tester reads it
    step_amps = copies["copy_code15_a"] - copies["copy_code0_a"]
    test_gain = (bare_tests[-1]["level"] - bare_tests[0]["level"]) / step_amps
    attached_gain = (attached_tests[-1]["level"] - attached_tests[0]["level"]) / step_amps
    detector_gain = (after[1]["level"] - after[0]["level"]) / (currents[1] - currents[0])
    lsb_volts = abs(test_gain) * STEP_AMPS

    figures = {
        "test_transimpedance_mohm": test_gain / 1e6,
        "attached_test_transimpedance_mohm": attached_gain / 1e6,
        "detector_transimpedance_mohm": detector_gain / 1e6,
        "gain_error_pct": (detector_gain / test_gain - 1) * 100,
        "dark_recovery_lsb": abs(after[4]["level"] - after[0]["level"]) / lsb_volts,
        "bright_recovery_lsb": abs(after[5]["level"] - after[1]["level"]) / lsb_volts,
        "flag_settling_lsb": max(early_departure(record, frame) for frame in after) / lsb_volts,
    }
    for multiple, name in LEVEL_NAMES.items():
        frame = after[DETECTOR_SCHEDULE.index(multiple)]
        figures[f"level_{name}_v"] = frame["level"]
        figures[f"rise_level_{name}_v"] = rise_level(record, frame)
    return figures


def read_and_measure(folder):
    record = channel_post.read_record(os.path.join(folder, "channel.txt"))
    bare = channel_post.read_record(os.path.join(folder, "bare.txt"))
    photo_time, photo_current = read_photocurrent(os.path.join(folder, "photocurrent.txt"))
    copies = read_copies(os.path.join(folder, "detector_copies.txt"))
    return measure(record, bare, photo_time, photo_current, copies)


def main():
    return records.report("detector_post", read_and_measure)


if __name__ == "__main__":
    sys.exit(main())
