"""Overrange flags and held levels of detector frames from dark to a hundred times full scale."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import channel_post, records  # noqa: E402

COLUMNS = ("out", "frame", "ovr", "in", "vref_f")
FULL_SCALE_AMPS = 32e-9
CODES = 16
# photocurrent of each frame after the start-up frame, as a multiple of full scale
SCHEDULE = (0, 0, 0.5, 1, 1.1, 1.5, 2, 10, 60, 100, 0)
MUST_FLAG = (10, 60, 100)
MUST_NOT_FLAG = (0, 0.5, 1)
BEYOND = (1.5, 2, 10, 60, 100)
REFERENCE_DARK = 1
LAST_DARK = len(SCHEDULE) - 1
# the detector-mode strobe comes 7 cycles before the frame flag rises
STROBE_LEAD = 0.7e-6
RISE_MULTIPLES = (10, 60, 100)
PEAK_MULTIPLES = (100,)

OverrangeError = records.RecordError


def read_record(path):
    return channel_post.read_record(path, COLUMNS)


def detector_frames(record):
    """Every complete frame, from the frame flag, with its held level."""
    time = record["time"]
    threshold = channel_post.logic_threshold(record)
    frames = []
    previous_fall = rise = None
    for edge_time, rising in channel_post.crossings(time, record["frame"], threshold):
        if rising:
            rise = edge_time
            continue
        if previous_fall is not None and rise is not None and previous_fall < rise:
            frames.append({"start": previous_fall, "rise": rise, "fall": edge_time})
        previous_fall = edge_time
        rise = None
    for frame in frames:
        if (frame["fall"] - frame["rise"]) / (frame["fall"] - frame["start"]) < channel_post.TEST_DUTY_LIMIT:
            raise OverrangeError(f"the frame starting at {frame['start']:.4g} s has a test-mode flag")
        frame["level"] = channel_post.held_level(record, frame)
    return frames


def frame_currents(frames, photo_time, photo_current):
    currents = []
    for frame in frames:
        window = (photo_time > frame["start"] + 1.5e-6) & (photo_time < frame["rise"])
        if not np.any(window):
            raise OverrangeError(f"no photocurrent samples in the frame starting at {frame['start']:.4g} s")
        currents.append(float(photo_current[window].mean()))
    return currents


def measure(record, photo_time, photo_current):
    frames = detector_frames(record)
    if len(frames) < len(SCHEDULE):
        raise OverrangeError(f"{len(frames)} complete frames, {len(SCHEDULE)} needed")
    frames = frames[-len(SCHEDULE):]
    currents = frame_currents(frames, photo_time, photo_current)
    for current, multiple in zip(currents, SCHEDULE):
        if abs(current - multiple * FULL_SCALE_AMPS) > 0.01 * FULL_SCALE_AMPS + 0.001 * multiple * FULL_SCALE_AMPS:
            raise OverrangeError(f"photocurrents {currents} do not follow the schedule {SCHEDULE} of full scale")

    threshold = channel_post.logic_threshold(record)
    flags = [channel_post.flag_state(record, frame, threshold) for frame in frames]
    by_multiple = {}
    for index, multiple in enumerate(SCHEDULE):
        by_multiple.setdefault(multiple, []).append(index)

    missed = sum(flags[index] != 1 for multiple in MUST_FLAG for index in by_multiple[multiple])
    false = sum(flags[index] != 0 for multiple in MUST_NOT_FLAG for index in by_multiple[multiple])
    figures = {"missed_flags": missed, "false_flags": false}

    dark = frames[REFERENCE_DARK]["level"]
    full = frames[by_multiple[1][0]]["level"]
    lsb = (dark - full) / CODES
    if lsb > 0:
        def beyond(multiple):
            return (full - frames[by_multiple[multiple][0]]["level"]) / lsb

        figures["margin_lsb"] = min(beyond(multiple) for multiple in BEYOND)
        figures["margin_1p1_lsb"] = beyond(1.1)
        figures["recovery_lsb"] = abs(frames[LAST_DARK]["level"] - dark) / lsb
        figures["lsb_mv"] = lsb * 1e3
    else:
        # the flags stand without the levels; the rows judged in LSB get no value, and so fail
        print(f"overrange_post: the full-scale frame holds {full:.4g} V, not below the dark frame's {dark:.4g} V;"
              " no figure in LSB is printed", file=sys.stderr)
    for multiple in RISE_MULTIPLES:
        frame = frames[by_multiple[multiple][0]]
        moment = frame["rise"] - STROBE_LEAD
        rise = np.interp(moment, record["time"], record["in"]) - np.interp(moment, record["time"], record["vref_f"])
        figures[f"input_rise_{multiple}_mv"] = abs(rise) * 1e3
    figures["input_rise_mv"] = figures["input_rise_10_mv"]
    # the highest IN reaches above VREF_F from the frame's start to its flag, the slew after the release
    for multiple in PEAK_MULTIPLES:
        frame = frames[by_multiple[multiple][0]]
        window = (record["time"] >= frame["start"]) & (record["time"] <= frame["rise"])
        figures[f"input_peak_{multiple}_mv"] = float(np.max(record["in"][window] - record["vref_f"][window])) * 1e3

    names = {0: "dark_first", REFERENCE_DARK: "dark", LAST_DARK: "dark_after"}
    for index, multiple in enumerate(SCHEDULE):
        name = names.get(index, "fs_" + f"{multiple:g}".replace(".", "p"))
        figures[f"level_{name}_v"] = frames[index]["level"]
        figures[f"flag_{name}"] = -1 if flags[index] is None else flags[index]
    return figures


def read_and_measure(folder):
    record = read_record(os.path.join(folder, "overrange.txt"))
    photo = np.array(records.read_table(os.path.join(folder, "photocurrent.txt"), 2, least_rows=2)).T
    return measure(record, photo[0], photo[1])


def main():
    return records.report("overrange_post", read_and_measure)


if __name__ == "__main__":
    sys.exit(main())
