import os
import sys

import numpy as np

# python3 benches/channel_post.py puts benches/ on the path, not the project root
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import linearity, records  # noqa: E402

COLUMNS = ("out", "frame", "inj1", "inj2", "inj3", "inj4")
CHANNEL_COLUMNS = COLUMNS + ("ovr",)
CODES = 16
STEP_AMPS = 2e-9

# The flag is high for 8 of 64 cycles in a test frame and 17 in a detector
# frame. The split is made on the duty cycle so that it holds at any clock.
TEST_DUTY_LIMIT = 14.5 / 64


ChannelError = records.RecordError


def read_record(path, columns=COLUMNS):
    rows = records.read_table(path, 2 * len(columns), least_rows=2)
    table = np.array(rows)
    time = table[:, 0]
    for index in range(1, len(columns)):
        if not np.allclose(table[:, 2 * index], time, rtol=0, atol=1e-15):
            raise ChannelError(f"{path}: the time columns differ, so the vectors were not written together")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ChannelError(f"{path}: time does not increase")
    record = {name: table[:, 2 * index + 1] for index, name in enumerate(columns)}
    record["time"] = time
    return record


def crossings(time, wave, threshold):
    high = wave > threshold
    indices = np.nonzero(high[1:] != high[:-1])[0]
    edges = []
    for index in indices:
        before, after = wave[index], wave[index + 1]
        fraction = (threshold - before) / (after - before)
        edges.append((time[index] + fraction * (time[index + 1] - time[index]), bool(high[index + 1])))
    return edges


def logic_threshold(record):
    frame = record["frame"]
    swing = frame.max() - frame.min()
    if swing < 0.5:
        raise ChannelError(f"the frame flag swings {swing:.3f} V, so it never toggles")
    return frame.min() + swing / 2


def find_frames(record):
    """Each frame whose flag rise and fall and the previous fall all lie in the record."""
    time = record["time"]
    threshold = logic_threshold(record)
    edges = crossings(time, record["frame"], threshold)

    frames = []
    previous_fall = None
    rise = None
    for edge_time, rising in edges:
        if rising:
            rise = edge_time
            continue
        if previous_fall is not None and rise is not None and previous_fall < rise:
            period = edge_time - previous_fall
            duty = (edge_time - rise) / period
            frames.append({"start": previous_fall, "rise": rise, "fall": edge_time, "test": bool(duty < TEST_DUTY_LIMIT)})
        previous_fall = edge_time
        rise = None

    for frame in frames:
        frame["code"] = read_code(record, frame, threshold)
        frame["overrange"] = frame["test"] and injects_early(record, frame, threshold)
        frame["level"] = held_level(record, frame)
    return frames


def injects_early(record, frame, threshold):
    """True for the overrange test frame, whose cells inject from its first cycle; a coded frame injects from cycle 16."""
    time = record["time"]
    period = frame["fall"] - frame["start"]
    inside = (time > frame["start"] + 2 * period / 64) & (time < frame["start"] + 12 * period / 64)
    if not np.any(inside):
        raise ChannelError(f"no samples early in the frame starting at {frame['start']:.4g} s")
    return bool(record["inj4"][inside].max() > threshold)


def flag_state(record, frame, threshold):
    """1 when OVR is high over the whole frame flag, 0 when low over it, None when it changes inside."""
    time = record["time"]
    end = frame["fall"] - 0.05 * (frame["fall"] - frame["rise"])
    inside = (time > frame["rise"]) & (time < end)
    points = np.concatenate(([frame["rise"]], time[inside], [end]))
    high = np.interp(points, time, record["ovr"]) > threshold
    if high.all():
        return 1
    if not high.any():
        return 0
    return None


def read_code(record, frame, threshold):
    time = record["time"]
    inside = (time > frame["start"]) & (time < frame["rise"])
    if not np.any(inside):
        raise ChannelError(f"no samples between {frame['start']:.4g} s and {frame['rise']:.4g} s")
    code = 0
    for bit in range(4):
        if record[f"inj{bit + 1}"][inside].max() > threshold:
            code |= 1 << bit
    return code


def held_level(record, frame):
    # average the last half of the flag, up to a guard before the fall, where the sample switch closes again
    width = frame["fall"] - frame["rise"]
    points = np.linspace(frame["fall"] - 0.5 * width, frame["fall"] - 0.05 * width, 32)
    return float(np.interp(points, record["time"], record["out"]).mean())


def measure(record):
    frames = find_frames(record)
    tests = [frame for frame in frames if frame["test"] and not frame["overrange"]]
    if len(tests) < CODES:
        raise ChannelError(f"{len(tests)} complete test frames, {CODES} needed")

    last = tests[-CODES:]
    codes = [frame["code"] for frame in last]
    repeated = sorted({code for code in codes if codes.count(code) > 1})
    missing = sorted(set(range(CODES)) - set(codes))
    if repeated or missing:
        raise ChannelError(f"codes of the last {CODES} test frames {codes}: missing {missing}, repeated {repeated}")

    levels = [None] * CODES
    for frame in last:
        levels[frame["code"]] = frame["level"]
    inl = linearity.worst_inl(levels)
    step = (levels[-1] - levels[0]) / (CODES - 1)
    return {
        "inl_lsb": inl,
        "transimpedance_mohm": step / STEP_AMPS / 1e6,
        "frames": len(tests),
        **{f"level_code{code}_v": level for code, level in enumerate(levels)},
    }


def measure_overrange(record):
    """The OVR output over the test frames, and the code-0 frame after the overrange frame."""
    frames = [frame for frame in find_frames(record) if frame["test"]]
    threshold = logic_threshold(record)
    overrange = [index for index, frame in enumerate(frames) if frame["overrange"]]
    if not overrange:
        raise ChannelError("no overrange test frame in the record")
    after = overrange[0] + 1
    if after >= len(frames) or frames[after]["code"] != 0 or frames[after]["overrange"]:
        raise ChannelError("the overrange test frame is not followed by a code-0 frame")
    first_zero = next((frame for frame in frames[:overrange[0]] if frame["code"] == 0), None)
    if first_zero is None:
        raise ChannelError("no code-0 frame before the overrange test frame")
    coded = [frame for frame in frames if not frame["overrange"]]
    step = abs(measure(record)["transimpedance_mohm"]) * 1e6 * STEP_AMPS
    return {
        "test_false_flags": sum(flag_state(record, frame, threshold) != 0 for frame in coded),
        "test_missed_flags": sum(flag_state(record, frames[index], threshold) != 1 for index in overrange),
        "test_recovery_lsb": abs(frames[after]["level"] - first_zero["level"]) / step,
        "overrange_level_v": frames[overrange[0]]["level"],
    }


def read_and_measure(folder):
    record = read_record(os.path.join(folder, "channel.txt"), CHANNEL_COLUMNS)
    return measure(record) | measure_overrange(record)


def main():
    return records.report("channel_post", read_and_measure)


if __name__ == "__main__":
    sys.exit(main())
