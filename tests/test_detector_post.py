import numpy as np
import pytest

from benches import channel_post, detector_post

VDD = 1.8
CYCLE = 100e-9
TEST_STEP_VOLTS = -0.03
LSB_VOLTS = 0.03
DETECTOR_VOLTS_PER_AMP = TEST_STEP_VOLTS / 2e-9


def synthetic_record(frames, flag_kicks=None, flag_offset=0.0):
    """A record of one start-up frame and then `frames` of (test, photocurrent, held level).

    OUT ramps until two cycles before the flag rises, as after the sample opens, and holds
    its level after that, so a level read outside the flag reads the ramp. `flag_kicks`
    displaces OUT from the cycle before the flag rises to the second cycle of the flag, in the
    frames it names.
    """
    states = []
    for index, (test, code, multiple, held) in enumerate([(False, 0, 0, 0.0)] + frames):
        flag_start = 56 if test else 47
        kick = (flag_kicks or {}).get(index - 1, 0.0)
        for cycle in range(64):
            flag = cycle >= flag_start
            inject = code if test and 16 <= cycle <= 45 else 0
            if index == 0 or cycle < flag_start - 2:
                out = 1.2 - 0.004 * cycle
            elif flag_start - 1 <= cycle < flag_start + 2:
                out = held + kick
            else:
                out = held
            photo = 0.0 if test else multiple * detector_post.FULL_SCALE_AMPS
            states.append((flag, inject, out, photo))
    states.append((False, 0, 1.2, 0.0))

    time = np.arange(3e-9 + flag_offset, len(states) * CYCLE, 10e-9)
    record = {name: [] for name in ("out", "frame", "inj1", "inj2", "inj3", "inj4")}
    photo = []
    for moment in time:
        flag, inject, out, current = states[int((moment - flag_offset) // CYCLE)]
        record["out"].append(out)
        record["frame"].append(VDD * flag)
        for bit in range(4):
            record[f"inj{bit + 1}"].append(VDD * ((inject >> bit) & 1))
        photo.append(current)
    record = {name: np.array(values) for name, values in record.items()}
    record["time"] = time
    return record, np.array(photo)


def synthetic(gain_scale=1.0, attached_scale=1.0, dark_offset=0.0, schedule=detector_post.DETECTOR_SCHEDULE,
              codes=tuple(range(16)), bow=None, flag_kicks=None, bare_offset=0.0, overrange=None):
    """The detector channel and the bare channel on one sequencer, and the dac copies."""
    def staircase(scale, bow):
        return [(True, code, 0, 0.9 + scale * TEST_STEP_VOLTS * code + (bow or {}).get(code, 0.0)) for code in codes]

    detector_frames = []
    for position, multiple in enumerate(schedule):
        current = multiple * detector_post.FULL_SCALE_AMPS
        held = 0.9 + min(current, 40e-9) * DETECTOR_VOLTS_PER_AMP * gain_scale
        if multiple == 0 and position > 0 and schedule[position - 1] >= 10:
            held += dark_offset
        held = (overrange or {}).get(multiple, held)
        detector_frames.append((False, 0, multiple, held))

    frames = staircase(attached_scale, bow) + detector_frames
    kicks = {len(codes) + position: kick for position, kick in (flag_kicks or {}).items()}
    record, photo = synthetic_record(frames, kicks)
    bare_frames = staircase(1.0, bow) + [(False, 0, 0, 0.9)] * len(schedule)
    bare, _ = synthetic_record(bare_frames, flag_offset=bare_offset)
    copies = {"copy_code0_a": 2e-9, "copy_code15_a": 32e-9}
    return record, bare, record["time"], photo, copies


def test_equal_gains_read_zero_error():
    figures = detector_post.measure(*synthetic())
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["test_transimpedance_mohm"] == pytest.approx(-15.0, rel=1e-6)
    assert figures["dark_recovery_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["flag_settling_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("scale, error", [(1.02, 2.0), (0.5, -50.0)])
def test_detector_gain_error_has_its_sign(scale, error):
    figures = detector_post.measure(*synthetic(gain_scale=scale))
    assert figures["gain_error_pct"] == pytest.approx(error, rel=1e-4)


def test_test_gain_comes_from_the_bare_channel():
    # the attached channel's staircase is 1% steeper, which must not move the error
    figures = detector_post.measure(*synthetic(attached_scale=1.01))
    assert figures["test_transimpedance_mohm"] == pytest.approx(-15.0, rel=1e-6)
    assert figures["attached_test_transimpedance_mohm"] == pytest.approx(-15.15, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-6)


def test_test_gain_is_the_end_point_slope():
    # a bow in the lower codes moves a slope over codes 0 to 3 but not the end-point slope
    figures = detector_post.measure(*synthetic(bow={1: -0.003, 2: -0.006, 3: -0.009}))
    assert figures["test_transimpedance_mohm"] == pytest.approx(-15.0, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-6)


def test_dark_frame_after_overrange_reads_its_offset():
    figures = detector_post.measure(*synthetic(dark_offset=0.015))
    assert figures["dark_recovery_lsb"] == pytest.approx(0.5, rel=1e-4)
    assert figures["bright_recovery_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("kicks", [{1: -0.015, 5: -0.006}, {1: -0.006, 5: -0.015}, {1: 0.015, 3: 0.006}])
def test_flag_settling_takes_the_worst_frame(kicks):
    figures = detector_post.measure(*synthetic(flag_kicks=kicks))
    assert figures["flag_settling_lsb"] == pytest.approx(0.5, rel=1e-3)
    full_scale = 0.9 + 32e-9 * DETECTOR_VOLTS_PER_AMP
    assert figures["level_full_scale_v"] == pytest.approx(full_scale, abs=1e-9)
    assert figures["rise_level_full_scale_v"] == pytest.approx(full_scale + kicks[1], abs=1e-6)


def test_overrange_levels_come_from_their_frames():
    figures = detector_post.measure(*synthetic(overrange={10: 0.41, 60: 0.57}))
    assert figures["level_ten_full_scale_v"] == pytest.approx(0.41, abs=1e-9)
    assert figures["level_sixty_full_scale_v"] == pytest.approx(0.57, abs=1e-9)
    assert figures["rise_level_sixty_full_scale_v"] == pytest.approx(0.57, abs=1e-6)
    assert figures["level_twice_full_scale_v"] == pytest.approx(0.9 + 40e-9 * DETECTOR_VOLTS_PER_AMP, abs=1e-9)


def test_wrong_test_codes_fail():
    with pytest.raises(detector_post.DetectorError):
        detector_post.measure(*synthetic(codes=tuple(range(15)) + (0,)))


@pytest.mark.parametrize("schedule", [(0, 1, 2, 10, 0, 2, 60), (0, 1, 2, 10, 0, 1), (0, 1, 2, 10, 0, 1, 10)])
def test_wrong_schedule_fails(schedule):
    with pytest.raises(detector_post.DetectorError):
        detector_post.measure(*synthetic(schedule=schedule))


def test_channels_on_different_sequencers_fail():
    with pytest.raises(detector_post.DetectorError):
        detector_post.measure(*synthetic(bare_offset=50e-9))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(detector_post.DetectorError):
        detector_post.read_copies(tmp_path / "absent.txt")
    garbled = tmp_path / "copies.txt"
    garbled.write_text("copy_code0_a 2e-9\ncopy_code15_a lots\n")
    with pytest.raises(detector_post.DetectorError):
        detector_post.read_copies(garbled)
    photo = tmp_path / "photo.txt"
    photo.write_text("0 0\n1e-6 x\n")
    with pytest.raises(detector_post.DetectorError):
        detector_post.read_photocurrent(photo)


def test_missing_bare_record_fails(tmp_path):
    (tmp_path / "channel.txt").write_text("".join(" ".join(f"{moment} {value}" for value in (0.9, 0, 0, 0, 0, 0)) + "\n"
                                                  for moment in (0, 1e-6)))
    (tmp_path / "photocurrent.txt").write_text("0 0\n1e-6 0\n")
    (tmp_path / "detector_copies.txt").write_text("copy_code0_a 2e-9\ncopy_code15_a 32e-9\n")
    with pytest.raises(detector_post.DetectorError):
        detector_post.read_and_measure(str(tmp_path))


def test_main_prints_no_figure_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert detector_post.main() == 1
    assert "=" not in capsys.readouterr().out
    assert channel_post.ChannelError is detector_post.DetectorError
