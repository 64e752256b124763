import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from doc import datasheet  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "datasheet")


def test_device_areas_known_block():
    with open(os.path.join(CASES, "block.spice")) as handle:
        areas = datasheet.device_areas(handle.read())
    assert areas["gate"] == pytest.approx(4 * 2 * 20 + 10 * 0.5 * 1)
    assert areas["mim"] == pytest.approx(10 * 10 * 2)
    assert areas["resistor"] == pytest.approx(0.35 * 80)


def test_device_without_size_fails():
    with pytest.raises(datasheet.DatasheetError, match="without w and l"):
        datasheet.device_areas("Xbad a b c d sky130_fd_pr__nfet_01v8 m=2\n")


def test_unknown_device_kind_fails():
    with pytest.raises(datasheet.DatasheetError, match="no area rule"):
        datasheet.device_areas("Xodd a b sky130_fd_pr__diode_pw2nd_05v5 w=1 l=1\n")


def test_estimated_area_scales_devices_and_plates_apart():
    areas = {"gate": 100.0, "resistor": 10.0, "mim": 200.0}
    assert datasheet.estimated_area(areas, 10.0) == pytest.approx(1100 + 240)


def test_read_figures_takes_the_last_line():
    figures = datasheet.read_figures(os.path.join(CASES, "run.log"))
    assert figures["power_uw"] == pytest.approx(76.0963)
    assert figures["inl_lsb"] == pytest.approx(-0.25)
    assert "Total" not in figures


@pytest.mark.parametrize("name", ["empty.log", "missing.log"])
def test_read_figures_fails_without_figures(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures(os.path.join(CASES, name))


def test_missing_figure_fails():
    with pytest.raises(datasheet.DatasheetError, match="level_dark_v not printed"):
        datasheet.bench_figures(CASES, "detector", "tt", ["level_dark_v"])


def test_figures_from_the_post_log_alone():
    # the deck's own log prints no figure, its post script prints them all
    figures = datasheet.bench_figures(CASES, "overrange", "tt", ["missed_flags", "margin_lsb"])
    assert figures == {"missed_flags": 0.0, "margin_lsb": pytest.approx(7.78215)}


@pytest.mark.parametrize("entries", [
    [("tt", 0.2), ("ss_hot", 0.3)],
    [("ss_hot", 0.3), ("tt", 0.2)],
])
def test_worst_where_in_both_orders(entries):
    assert datasheet.worst_where(entries, 0.3) == "ss_hot"
    assert datasheet.worst_where(entries, 0.2) == "tt"


def test_worst_where_fails_on_an_unknown_figure():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_where([("tt", 0.2)], 0.4)


def test_limit_text():
    assert datasheet.limit_text({"max": 90, "unit": "uW"}) == "90 uW or less"
    assert datasheet.limit_text({"min": 60, "unit": "deg"}) == "60 deg or more"
    assert datasheet.limit_text({"min": -3, "max": 3, "unit": "%"}) == "-3 to 3 %"
    assert datasheet.limit_text({"max": 0}) == "0 or less"


def test_schematic_figures_read_back():
    about, figures = datasheet.read_schematic(os.path.join(CASES, "schematic.csv"))
    assert about == "a short run for the tests"
    assert figures["ctia_step"] == ("-1.57 %", "ss_hot")
    assert figures["trip_margin_clamp"] == ("89.8 mV", "tt, 3sigma of 30 samples")
    assert figures["power_with_sequencer_uw"] == ("87.3 uW", "")


@pytest.mark.parametrize("name", ["schematic_short_line.csv", "schematic_no_banner.csv", "absent.csv"])
def test_garbled_or_missing_schematic_figures_fail(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_schematic(os.path.join(CASES, name))
