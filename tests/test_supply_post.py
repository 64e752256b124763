import math

import numpy
import pytest

from benches import noise_post, supply_post

F0 = 30e3
CINT = 200e-15
GAINS = {"x": 0.5, "h": 0.4, "out": 0.3}
FILES = {"integrating": "supply_x.txt", "clamp": "supply_clamp.txt", "hold": "supply_out.txt"}
NODES = {"integrating": "x", "clamp": "h", "hold": "out"}


def flat(value):
    return lambda frequency: numpy.full_like(frequency, value)


def bump(floor, peak, centre):
    return lambda frequency: floor + peak * numpy.exp(-numpy.log10(frequency / centre) ** 2 / 0.02)


def write_case(folder, transfers=None, top=1e9):
    transfers = {"integrating": flat(0.02), "clamp": flat(0.01), "hold": flat(0.03), **(transfers or {})}
    frequency = numpy.geomspace(1, top, int(40 * math.log10(top)) + 1)
    for part, shape in transfers.items():
        with open(folder / FILES[part], "w") as handle:
            for value, magnitude in zip(frequency, shape(frequency)):
                handle.write(f" {value:.9e}  {magnitude:.9e}\n")
    scalars = {"f0_hz": F0, **{f"z_{node}_ohm": gain / (2 * math.pi * F0 * CINT) for node, gain in GAINS.items()}}
    (folder / "supply_scalars.txt").write_text("".join(f"{name} {value:.9e}\n" for name, value in scalars.items()))


def electrons_per_mv(transfer, node):
    return transfer * 1e-3 * CINT / (noise_post.ELECTRON * GAINS[node])


def test_flat_transfers_in_the_unweighted_parts(tmp_path):
    write_case(tmp_path)
    figures = supply_post.estimate(tmp_path)
    assert figures["clamp_e_per_mv"] == pytest.approx(electrons_per_mv(0.01, "h"), rel=0.01)
    assert figures["hold_e_per_mv"] == pytest.approx(electrons_per_mv(0.03, "out"), rel=0.01)


def test_integrating_part_takes_the_cds_transfer(tmp_path):
    write_case(tmp_path)
    figures = supply_post.estimate(tmp_path)
    low, high = supply_post.BAND_HZ
    period = noise_post.CDS_WINDOW_S
    mean_weight = (2 * (high - low) - (math.sin(2 * math.pi * high * period) - math.sin(2 * math.pi * low * period)) / (math.pi * period)) / (high - low)
    expected = electrons_per_mv(0.02, "x") * math.sqrt(mean_weight)
    assert figures["integrating_e_per_mv"] == pytest.approx(expected, rel=0.01)
    assert figures["input_e_per_mv"] == pytest.approx(
        math.sqrt(sum(figures[f"{part}_e_per_mv"] ** 2 for part in FILES)), rel=1e-9)


def test_band_limits_the_white_noise(tmp_path):
    # a transfer only above the band adds nothing
    write_case(tmp_path, {"hold": lambda frequency: numpy.where(frequency > 20e6, 1.0, 1e-9)})
    figures = supply_post.estimate(tmp_path)
    assert figures["hold_e_per_mv"] < 1e-3 * electrons_per_mv(1.0, "out")


@pytest.mark.parametrize("loud, quiet", [("clamp", "hold"), ("hold", "clamp")])
def test_worst_frequency_follows_the_larger_peak(tmp_path, loud, quiet):
    centres = {loud: 1e3, quiet: 1e5}
    write_case(tmp_path, {"integrating": flat(1e-6),
                          loud: bump(1e-6, 0.2, centres[loud]), quiet: bump(1e-6, 0.05, centres[quiet])})
    figures = supply_post.estimate(tmp_path)
    assert figures["worst_hz"] == pytest.approx(1e3, rel=0.02)
    assert figures["worst_e_per_mv"] == pytest.approx(electrons_per_mv(0.2, NODES[loud]), rel=0.01)


def test_spectrum_short_of_the_band_fails(tmp_path):
    write_case(tmp_path, top=1e6)
    with pytest.raises(supply_post.SupplyError):
        supply_post.estimate(tmp_path)


@pytest.mark.parametrize("missing", list(FILES.values()) + ["supply_scalars.txt"])
def test_missing_file_fails(tmp_path, missing):
    write_case(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(supply_post.SupplyError):
        supply_post.estimate(tmp_path)


@pytest.mark.parametrize("garbled", FILES.values())
def test_garbled_transfer_fails(tmp_path, garbled):
    write_case(tmp_path)
    with open(tmp_path / garbled, "a") as handle:
        handle.write(" 2e9 nan\n")
    with pytest.raises(supply_post.SupplyError):
        supply_post.estimate(tmp_path)


def test_negative_gain_fails(tmp_path):
    write_case(tmp_path)
    text = (tmp_path / "supply_scalars.txt").read_text().replace("z_h_ohm ", "z_h_ohm -")
    (tmp_path / "supply_scalars.txt").write_text(text)
    with pytest.raises(supply_post.SupplyError):
        supply_post.estimate(tmp_path)


def test_main_prints_no_figure_on_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert supply_post.main() == 1
    assert "=" not in capsys.readouterr().out
