from pathlib import Path

import numpy as np
import pytest

from benches import overrange_post

VDD = 1.8
CYCLE = 100e-9
DARK = 0.86
LSB = 0.018
FORCED = 0.0


def nominal_levels():
    """Held levels as a working channel gives them: linear to full scale, forced beyond 2x."""
    levels = []
    for multiple in overrange_post.SCHEDULE:
        if multiple >= 2:
            levels.append(FORCED)
        else:
            levels.append(DARK - 16 * LSB * multiple)
    return levels


def nominal_flags():
    return [1 if multiple >= 2 else 0 for multiple in overrange_post.SCHEDULE]


def synthetic(levels=None, flags=None, glitch=None, currents=None, rises=None, peaks=None):
    """A start-up frame and the schedule's detector frames, flag 47 to 63, OVR over each flag."""
    levels = nominal_levels() if levels is None else levels
    flags = nominal_flags() if flags is None else flags
    currents = [m * overrange_post.FULL_SCALE_AMPS for m in overrange_post.SCHEDULE] if currents is None else currents
    rises = rises or {}
    # a peak is IN's rise over cycles 21 and 22, after the release and before the strobe
    peaks = peaks or {}
    states = []
    for index, (level, flag, current) in enumerate(zip([DARK] + list(levels), [0] + list(flags), [0.0] + list(currents))):
        for cycle in range(64):
            frame = cycle >= 47
            out = level if cycle >= 45 else 1.2 - 0.004 * cycle
            ovr = flag and cycle >= 40
            if glitch == index - 1 and cycle == 55:
                ovr = not ovr
            rise = rises.get(index - 1, 0.0) if 20 <= cycle < 47 else 0.0
            if cycle in (21, 22):
                rise = peaks.get(index - 1, rise)
            states.append((frame, out, ovr, current, rise))
    states.append((False, 1.2, False, 0.0, 0.0))

    time = np.arange(3e-9, len(states) * CYCLE, 10e-9)
    record = {"out": [], "frame": [], "ovr": [], "in": [], "vref_f": []}
    photo = []
    for moment in time:
        frame, out, ovr, current, rise = states[int(moment // CYCLE)]
        record["in"].append(0.9 + rise)
        record["vref_f"].append(0.9)
        record["out"].append(out)
        record["frame"].append(VDD * frame)
        record["ovr"].append(VDD * ovr)
        photo.append(current)
    record = {name: np.array(values) for name, values in record.items()}
    record["time"] = time
    return record, time, np.array(photo)


def measure(**changes):
    record, time, photo = synthetic(**changes)
    return overrange_post.measure(record, time, photo)


def test_nominal_channel():
    figures = measure()
    assert figures["missed_flags"] == 0
    assert figures["false_flags"] == 0
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-3)
    # 1.5 times full scale reads 8 lsb beyond full scale, the forced frames 32 beyond the dark level
    assert figures["margin_lsb"] == pytest.approx(8.0, abs=0.01)
    assert figures["margin_1p1_lsb"] == pytest.approx(1.6, abs=0.01)
    assert figures["recovery_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["flag_fs_100"] == 1
    assert figures["flag_dark"] == 0


def test_fold_back_reads_inside():
    levels = nominal_levels()
    position = overrange_post.SCHEDULE.index(10)
    levels[position] = DARK - 10 * LSB
    assert measure(levels=levels)["margin_lsb"] == pytest.approx(-6.0, abs=0.01)


def test_margin_takes_the_least_in_both_orders():
    levels = nominal_levels()
    levels[overrange_post.SCHEDULE.index(1.5)] = DARK - 17.5 * LSB
    assert measure(levels=levels)["margin_lsb"] == pytest.approx(1.5, abs=0.01)
    levels = nominal_levels()
    levels[overrange_post.SCHEDULE.index(100)] = DARK - 16.5 * LSB
    assert measure(levels=levels)["margin_lsb"] == pytest.approx(0.5, abs=0.01)


def test_recovery_counts_either_sign():
    for shift in (+0.3, -0.3):
        levels = nominal_levels()
        levels[overrange_post.LAST_DARK] = DARK + shift * LSB
        assert measure(levels=levels)["recovery_lsb"] == pytest.approx(0.3, abs=1e-3)


def test_missed_and_false_flags():
    flags = nominal_flags()
    flags[overrange_post.SCHEDULE.index(60)] = 0
    flags[overrange_post.SCHEDULE.index(100)] = 0
    flags[overrange_post.SCHEDULE.index(1)] = 1
    figures = measure(flags=flags)
    assert figures["missed_flags"] == 2
    assert figures["false_flags"] == 1


def test_flag_between_full_scale_and_saturation_is_free():
    flags = nominal_flags()
    flags[overrange_post.SCHEDULE.index(1.5)] = 1
    flags[overrange_post.SCHEDULE.index(2)] = 0
    figures = measure(flags=flags)
    assert figures["missed_flags"] == 0
    assert figures["false_flags"] == 0


def test_flag_that_changes_inside_the_frame_flag_counts_against():
    figures = measure(glitch=overrange_post.SCHEDULE.index(10))
    assert figures["missed_flags"] == 1
    assert figures["flag_fs_10"] == -1
    figures = measure(glitch=overrange_post.SCHEDULE.index(0.5))
    assert figures["false_flags"] == 1


def test_input_rise_read_at_the_strobe():
    position = overrange_post.SCHEDULE.index(10)
    figures = measure(rises={position: 0.02, overrange_post.SCHEDULE.index(100): 0.4})
    assert figures["input_rise_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures["input_rise_100_mv"] == pytest.approx(400.0, abs=0.01)
    assert figures["input_rise_60_mv"] == pytest.approx(0.0, abs=0.01)


def test_input_peak_read_over_the_frame():
    hundred = overrange_post.SCHEDULE.index(100)
    figures = measure(rises={hundred: 0.02}, peaks={hundred: 0.7})
    assert figures["input_peak_100_mv"] == pytest.approx(700.0, abs=0.01)
    # the strobe comes after the peak, so the rise reads the settled level
    assert figures["input_rise_100_mv"] == pytest.approx(20.0, abs=0.01)
    # a peak in the frame before counts for that frame only
    figures = measure(rises={hundred: 0.02}, peaks={hundred - 1: 0.9})
    assert figures["input_peak_100_mv"] == pytest.approx(20.0, abs=0.01)


def test_input_peak_is_signed():
    # IN below VREF_F is no rise: a dip of 0.3 V leaves the settled 20 mV as the peak
    hundred = overrange_post.SCHEDULE.index(100)
    figures = measure(rises={hundred: 0.02}, peaks={hundred: -0.3})
    assert figures["input_peak_100_mv"] == pytest.approx(20.0, abs=0.01)


def test_wrong_schedule_fails():
    currents = [m * overrange_post.FULL_SCALE_AMPS for m in overrange_post.SCHEDULE]
    currents[3], currents[4] = currents[4], currents[3]
    with pytest.raises(overrange_post.OverrangeError, match="schedule"):
        measure(currents=currents)


def test_full_scale_above_dark_leaves_the_lsb_figures_out():
    levels = nominal_levels()
    levels[overrange_post.SCHEDULE.index(1)] = DARK + LSB
    figures = measure(levels=levels)
    assert figures["missed_flags"] == 0
    for name in ("margin_lsb", "margin_1p1_lsb", "recovery_lsb", "lsb_mv"):
        assert name not in figures


def test_inverted_comparator_counts_every_flag():
    # every valid frame flags and reads the forced level, every overrange frame reads unflagged
    flags = [1 - flag for flag in nominal_flags()]
    levels = [FORCED if flag else level for flag, level in zip(flags, nominal_levels())]
    figures = measure(levels=levels, flags=flags)
    assert figures["missed_flags"] == 3
    # dark twice, half scale, full scale, and the closing dark frame
    assert figures["false_flags"] == 5
    assert "margin_lsb" not in figures


def test_too_few_frames_fail():
    record, time, photo = synthetic()
    keep = time < 8 * 64 * CYCLE
    short = {name: values[keep] for name, values in record.items()}
    with pytest.raises(overrange_post.OverrangeError, match="complete frames"):
        overrange_post.measure(short, time[keep], photo[keep])


def test_garbled_and_missing_files_fail(tmp_path):
    (tmp_path / "overrange.txt").write_text("0 0.8 0 1.8 0 0 0 0.9 0 0.9\n1e-9 0.8 1e-9 nan 1e-9 0 1e-9 0.9 1e-9 0.9\n")
    (tmp_path / "photocurrent.txt").write_text("0 0\n1e-9 0\n")
    with pytest.raises(overrange_post.OverrangeError):
        overrange_post.read_and_measure(str(tmp_path))
    with pytest.raises(overrange_post.OverrangeError):
        overrange_post.read_and_measure(str(tmp_path / "missing"))


def test_written_record_reads_back(tmp_path):
    record, time, photo = synthetic()
    columns = []
    for name in overrange_post.COLUMNS:
        columns += [time, record[name]]
    np.savetxt(tmp_path / "overrange.txt", np.column_stack(columns))
    np.savetxt(tmp_path / "photocurrent.txt", np.column_stack([time, photo]))
    assert overrange_post.read_and_measure(str(tmp_path))["missed_flags"] == 0
    assert Path(tmp_path / "overrange.txt").exists()
