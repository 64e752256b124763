import math

import numpy
import pytest

from benches import noise_post

F0 = 30e3
CINT = 200e-15
KELVIN = 343.15
TOP = 1e9
SPECTRA = ("noise_x.txt", "noise_out.txt", "noise_clamp.txt", "noise_reset_charge.txt", "noise_vcb.txt", "noise_shared.txt")
# OUT-referred weight of the clamp level, z_out/z_h
WEIGHT = 0.3 / 0.4
PARTS = ("chain_e_rms", "clamp_e_rms", "sample_e_rms", "residue_e_rms", "buffer_e_rms")


def transimpedance(gain):
    return gain / (2 * math.pi * F0 * CINT)


def volts_per_electron(gain):
    return noise_post.ELECTRON * gain / CINT


def write_case(folder, densities=None, gains=(0.5, 0.4, 0.3), c_total=3e-12, c_h=1e-12,
               release=(0.850, 0.838, 0.835), vref_f=(0.8566, 0.8566, 0.8566), cross_density=0.0, weight=WEIGHT):
    densities = {"noise_x.txt": 1e-7, "noise_out.txt": 1e-8, "noise_clamp.txt": 2e-9,
                 "noise_reset_charge.txt": 3e-9, "noise_vcb.txt": 4e-9, **(densities or {})}
    # the summed node carries both spectra plus the cross spectrum, signed, in V^2/Hz at OUT
    densities.setdefault("noise_shared.txt", math.sqrt(
        densities["noise_out.txt"] ** 2 + WEIGHT**2 * densities["noise_vcb.txt"] ** 2 + cross_density))
    frequency = numpy.geomspace(1, TOP, 181)
    for name, density in densities.items():
        with open(folder / name, "w") as handle:
            for value in frequency:
                handle.write(f" {value:.9e}  {density:.9e}\n")
    scalars = {"f0_hz": F0, "z_x_ohm": transimpedance(gains[0]), "z_h_ohm": transimpedance(gains[1]),
               "z_out_ohm": transimpedance(gains[2]), "c_total_f": c_total, "c_h_f": c_h,
               "ctia_reset_v": release[0], "ctia_clamp_v": release[1], "ctia_sample_v": release[2],
               "vref_f_v": vref_f[0], "vref_f_clamp_v": vref_f[1], "vref_f_transient_v": vref_f[2],
               "shared_weight": weight}
    (folder / "noise_scalars.txt").write_text("".join(f"{name} {value:.9e}\n" for name, value in scalars.items()))


def white(density):
    return density * math.sqrt(TOP - 1)


def test_white_noise_through_the_cds_transfer(tmp_path):
    write_case(tmp_path)
    figures = noise_post.estimate(tmp_path, KELVIN)
    period = noise_post.CDS_WINDOW_S
    weighted = 1e-14 * (2 * (TOP - 1) - (math.sin(2 * math.pi * TOP * period) - math.sin(2 * math.pi * period)) / (math.pi * period))
    assert figures["chain_e_rms"] == pytest.approx(math.sqrt(weighted) / volts_per_electron(0.5), rel=0.01)


def test_buffer_part_is_unweighted(tmp_path):
    write_case(tmp_path)
    figures = noise_post.estimate(tmp_path, KELVIN)
    assert figures["buffer_e_rms"] == pytest.approx(white(1e-8) / volts_per_electron(0.3), rel=0.01)


def test_clamp_part_is_unweighted_at_the_hold_gain(tmp_path):
    write_case(tmp_path)
    figures = noise_post.estimate(tmp_path, KELVIN)
    assert figures["clamp_e_rms"] == pytest.approx(white(2e-9) / volts_per_electron(0.4), rel=0.01)


def test_sample_part_takes_the_split_of_x_and_h(tmp_path):
    write_case(tmp_path, c_total=3e-12, c_h=1e-12)
    figures = noise_post.estimate(tmp_path, KELVIN)
    # kT C_X/(C_H C_total) with C_X = 2 pF, two thirds of kT/C_H
    volts = math.sqrt(noise_post.BOLTZMANN * KELVIN * 2e-12 / (1e-12 * 3e-12))
    assert figures["sample_e_rms"] == pytest.approx(volts / volts_per_electron(0.4), rel=1e-6)


def test_residue_is_the_unsettled_share_of_the_reset_charge(tmp_path):
    write_case(tmp_path, release=(0.850, 0.838, 0.835))
    figures = noise_post.estimate(tmp_path, KELVIN)
    charge = white(3e-9) * noise_post.CHARGE_UNIT_C / noise_post.ELECTRON
    assert figures["release_fraction"] == pytest.approx(0.2, rel=1e-6)
    assert figures["reset_charge_e_rms"] == pytest.approx(charge, rel=0.01)
    assert figures["residue_e_rms"] == pytest.approx(0.2 * charge, rel=0.01)


@pytest.mark.parametrize("release", [(0.850, 0.838, 0.835), (0.820, 0.832, 0.835)])
def test_release_fraction_holds_for_either_sign_of_step(tmp_path, release):
    write_case(tmp_path, release=release)
    assert noise_post.estimate(tmp_path, KELVIN)["release_fraction"] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("release", [(0.850, 0.830, 0.835), (0.850, 0.855, 0.835), (0.8353, 0.8351, 0.835)])
def test_release_outside_its_range_fails(tmp_path, release):
    write_case(tmp_path, release=release)
    with pytest.raises(noise_post.NoiseError):
        noise_post.estimate(tmp_path, KELVIN)


def test_total_adds_every_part_once(tmp_path):
    write_case(tmp_path)
    figures = noise_post.estimate(tmp_path, KELVIN)
    assert figures["shared_e_rms"] == pytest.approx(0, abs=1e-3 * figures["buffer_e_rms"])
    assert figures["input_e_rms"] == pytest.approx(math.sqrt(sum(figures[name] ** 2 for name in PARTS)), rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_cross_term_of_the_shared_lines_adds_with_its_sign(tmp_path, sign):
    write_case(tmp_path, cross_density=sign * 5e-17)
    figures = noise_post.estimate(tmp_path, KELVIN)
    cross = sign * 5e-17 * (TOP - 1) / volts_per_electron(0.3) ** 2
    assert figures["shared_e_rms"] == pytest.approx(math.copysign(math.sqrt(abs(cross)), sign), rel=0.01)
    parts = sum(figures[name] ** 2 for name in PARTS)
    assert figures["input_e_rms"] == pytest.approx(math.sqrt(parts + cross), rel=1e-3)


def test_cross_term_larger_than_the_parts_fails(tmp_path):
    write_case(tmp_path, densities={"noise_vcb.txt": 1e-6, "noise_shared.txt": 1e-12})
    with pytest.raises(noise_post.NoiseError):
        noise_post.estimate(tmp_path, KELVIN)


def test_clamp_level_weight_off_its_gains_fails(tmp_path):
    write_case(tmp_path, weight=2 * WEIGHT)
    with pytest.raises(noise_post.NoiseError):
        noise_post.estimate(tmp_path, KELVIN)


def test_doubled_density_doubles_its_part_only(tmp_path):
    write_case(tmp_path)
    single = noise_post.estimate(tmp_path, KELVIN)
    write_case(tmp_path, densities={"noise_clamp.txt": 4e-9})
    double = noise_post.estimate(tmp_path, KELVIN)
    assert double["clamp_e_rms"] == pytest.approx(2 * single["clamp_e_rms"], rel=1e-6)
    for name in ("chain_e_rms", "sample_e_rms", "residue_e_rms", "buffer_e_rms"):
        assert double[name] == pytest.approx(single[name], rel=1e-9)


@pytest.mark.parametrize("loud", SPECTRA[:4])
def test_each_spectrum_lands_in_its_own_part(tmp_path, loud):
    write_case(tmp_path, densities={name: (1e-5 if name == loud else 1e-12) for name in SPECTRA[:5]})
    figures = noise_post.estimate(tmp_path, KELVIN)
    part = {"noise_x.txt": "chain_e_rms", "noise_out.txt": "buffer_e_rms",
            "noise_clamp.txt": "clamp_e_rms", "noise_reset_charge.txt": "residue_e_rms"}[loud]
    others = [figures[name] for name in PARTS if name not in (part, "sample_e_rms")]
    assert figures[part] > 1000 * max(others)


@pytest.mark.parametrize("vref_f", [(0.8566, 0.8590, 0.8566), (0.8566, 0.8566, 0.8590)])
def test_vref_f_moved_between_states_fails(tmp_path, vref_f):
    write_case(tmp_path, vref_f=vref_f)
    with pytest.raises(noise_post.NoiseError):
        noise_post.estimate(tmp_path, KELVIN)


@pytest.mark.parametrize("missing", SPECTRA + ("noise_scalars.txt",))
def test_missing_file_fails(tmp_path, missing):
    write_case(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(noise_post.NoiseError):
        noise_post.estimate(tmp_path, KELVIN)


@pytest.mark.parametrize("garbled", SPECTRA)
def test_garbled_spectrum_fails(tmp_path, garbled):
    write_case(tmp_path)
    with open(tmp_path / garbled, "a") as handle:
        handle.write(" 2e9 garbage\n")
    with pytest.raises(noise_post.NoiseError):
        noise_post.estimate(tmp_path, KELVIN)


@pytest.mark.parametrize("name", ["c_h_f", "ctia_clamp_v", "vref_f_transient_v"])
def test_missing_scalar_fails(tmp_path, name):
    write_case(tmp_path)
    lines = (tmp_path / "noise_scalars.txt").read_text().splitlines()
    (tmp_path / "noise_scalars.txt").write_text("\n".join(line for line in lines if not line.startswith(name)))
    with pytest.raises(noise_post.NoiseError):
        noise_post.estimate(tmp_path, KELVIN)


def test_hold_capacitance_above_the_total_fails(tmp_path):
    write_case(tmp_path, c_total=1e-12, c_h=1.2e-12)
    with pytest.raises(noise_post.NoiseError):
        noise_post.estimate(tmp_path, KELVIN)


def test_main_prints_no_figure_on_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    assert noise_post.main() == 1
    assert "=" not in capsys.readouterr().out
