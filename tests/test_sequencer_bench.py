from pathlib import Path

import pytest

from rtl import bench as sequencer

CASES = Path(__file__).parent / "cases" / "sequencer"
BENCH = ("failures", "frames_checked")


def read_case(name, required=BENCH):
    return sequencer.read_figures((CASES / name).read_text(), required)


def test_clean_run_is_read_as_printed():
    figures = read_case("bench.log")
    assert figures["failures"] == "0"
    assert figures["frames_checked"] == "185"
    assert figures["overrange_frames_checked"] == "7"
    assert figures["slope_mv_per_lsb"] == "-18.0000"
    assert figures["first_code_zero_us"] == "224.25"
    assert figures["first_staircase_read_us"] == "326.65"
    assert len(figures) == 12


def test_reset_run_is_read_as_printed():
    figures = read_case("reset.log", ("reset_unknowns", "reset_value_failures"))
    assert figures == {"resets_checked": "8", "reset_value_failures": "0", "reset_unknowns": "0"}


def test_failing_run_passes_its_count_on():
    figures = read_case("bench_code_restart.log")
    assert figures["failures"] == "5334"
    assert figures["frames_checked"] == "185"


def test_run_cut_short_fails():
    with pytest.raises(sequencer.SequencerError, match="failures is missing"):
        read_case("bench_cut_short.log")


@pytest.mark.parametrize("line", [
    "failures = O",
    "failures = 0.5",
    "failures = -1",
    "failures = 1e3",
    "overrange_frames_checked = 7.0",
    "failures =",
    "slope_mv_per_lsb = -18.0x",
    "slope_mv_per_lsb = nan",
])
def test_garbled_figure_fails(line):
    with pytest.raises(sequencer.SequencerError):
        sequencer.read_figures(f"{line}\nfailures = 0\nframes_checked = 16\n", BENCH)


def test_figure_printed_twice_fails():
    with pytest.raises(sequencer.SequencerError, match="twice"):
        sequencer.read_figures("failures = 0\nframes_checked = 16\nfailures = 3\n", BENCH)


def test_empty_output_fails():
    with pytest.raises(sequencer.SequencerError):
        sequencer.read_figures("", BENCH)


def run_case(tmp_path, source, top, seconds=60):
    return sequencer.run_top(top, (source,), tmp_path, BENCH, seconds=seconds, root=CASES)


def test_finished_run_gives_its_figures(tmp_path):
    assert run_case(tmp_path, "passing.sv", "passing_top") == {"failures": "0", "frames_checked": "16"}
    assert (tmp_path / "passing_top.log").exists()


def test_compile_error_fails(tmp_path):
    with pytest.raises(sequencer.SequencerError, match="does not compile"):
        run_case(tmp_path, "broken.sv", "broken_top")


def test_fatal_stop_fails_though_figures_were_printed(tmp_path):
    with pytest.raises(sequencer.SequencerError, match="status"):
        run_case(tmp_path, "fatal.sv", "fatal_top")


def test_silent_run_fails(tmp_path):
    with pytest.raises(sequencer.SequencerError, match="missing"):
        run_case(tmp_path, "silent.sv", "silent_top")


def test_endless_run_times_out(tmp_path):
    with pytest.raises(sequencer.SequencerError, match="ran past"):
        run_case(tmp_path, "endless.sv", "endless_top", seconds=2)


def test_missing_run_folder_variable_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sequencer.main() == 1
    assert "=" not in capsys.readouterr().out
