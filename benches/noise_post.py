"""Input-referred noise estimate of the channel from the noise deck's files.

Five parts are added once each in quadrature: the noise at X in the integrating state
weighted by the CDS transfer, the noise that the clamp opening freezes on X and H, the
sample switch's kT/C on H, the part of the reset sample that is still settling when the
clamp opens, and the buffer's noise at OUT in the hold state, unweighted. The bias lines
reach both the clamp level and the buffer, so the cross term of those two parts is added
as well, taken from the clamp level and OUT summed in the hold state.
"""

import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import records  # noqa: E402

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
CDS_WINDOW_S = 3.0e-6
# the deck writes the input island's charge as a voltage in units of 1 pC
CHARGE_UNIT_C = 1e-12
# a release step smaller than this cannot show how far it has settled
LEAST_RELEASE_STEP_V = 1e-3
# the holding resistors must not move VREF_F from one state to the next
VREF_F_TOLERANCE_V = 1e-3
# the deck prints the weight of the clamp level to six figures
WEIGHT_TOLERANCE = 1e-3
SCALARS = ("f0_hz", "z_x_ohm", "z_h_ohm", "z_out_ohm", "c_total_f", "c_h_f", "shared_weight",
           "ctia_reset_v", "ctia_clamp_v", "ctia_sample_v",
           "vref_f_v", "vref_f_clamp_v", "vref_f_transient_v")
POSITIVE = ("f0_hz", "z_x_ohm", "z_h_ohm", "z_out_ohm", "c_total_f", "c_h_f")


NoiseError = records.RecordError


def read_spectrum(path):
    """Frequency and noise density (V/sqrt(Hz)) from a two-column wrdata file."""
    frequency, density = numpy.array(records.read_table(path, 2, least_rows=10)).T
    if numpy.any(density < 0):
        raise NoiseError(f"{path}: a density is negative")
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies must rise from above zero")
    return frequency, density


def read_scalars(path):
    values = records.read_named(path, SCALARS)
    for name in POSITIVE:
        if values[name] <= 0:
            raise NoiseError(f"{path}: {name} = {values[name]} must be positive")
    if values["c_total_f"] <= values["c_h_f"]:
        raise NoiseError(f"{path}: c_total_f must exceed c_h_f")
    if abs(values["shared_weight"] * values["z_h_ohm"] / values["z_out_ohm"] - 1) > WEIGHT_TOLERANCE:
        raise NoiseError(f"{path}: shared_weight = {values['shared_weight']} is not z_out_ohm/z_h_ohm")
    for name in ("vref_f_clamp_v", "vref_f_transient_v"):
        if abs(values[name] - values["vref_f_v"]) > VREF_F_TOLERANCE_V:
            raise NoiseError(f"{path}: {name} = {values[name]} V is more than 1 mV from vref_f_v = {values['vref_f_v']} V")
    return values


def integrate(frequency, density, weighted):
    """Integral of the squared density, with the CDS transfer 4 sin^2(pi f T) where weighted."""
    # a dense log grid resolves the transfer's ripple up to the top of the spectrum
    points = int(numpy.log10(frequency[-1] / frequency[0]) * 200000) + 2
    grid = numpy.geomspace(frequency[0], frequency[-1], points)
    power = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(numpy.maximum(density, 1e-30) ** 2)))
    if weighted:
        power = power * 4 * numpy.sin(numpy.pi * grid * CDS_WINDOW_S) ** 2
    return float(numpy.trapezoid(power, grid))


def electrons_per_volt(scalars, node):
    """Inverse conversion gain at a node from the transimpedance of the integrator at f0."""
    volts_per_electron = ELECTRON * scalars[f"z_{node}_ohm"] * 2 * math.pi * scalars["f0_hz"]
    return 1 / volts_per_electron


def release_fraction(scalars):
    """Share of the reset release step that the CTIA still has to settle when the clamp opens."""
    step = scalars["ctia_reset_v"] - scalars["ctia_sample_v"]
    if abs(step) < LEAST_RELEASE_STEP_V:
        raise NoiseError(f"release step of {step * 1e3:.3f} mV is too small to read its settling")
    fraction = (scalars["ctia_clamp_v"] - scalars["ctia_sample_v"]) / step
    if not 0 <= fraction <= 1:
        raise NoiseError(f"release fraction {fraction:.3f} at the clamp opening is outside 0 to 1")
    return fraction


def estimate(folder, kelvin):
    def spectrum(name):
        return read_spectrum(os.path.join(folder, name))

    scalars = read_scalars(os.path.join(folder, "noise_scalars.txt"))
    chain_volts = math.sqrt(integrate(*spectrum("noise_x.txt"), True))
    clamp_volts = math.sqrt(integrate(*spectrum("noise_clamp.txt"), False))
    buffer_volts = math.sqrt(integrate(*spectrum("noise_out.txt"), False))
    reset_charge = math.sqrt(integrate(*spectrum("noise_reset_charge.txt"), False)) * CHARGE_UNIT_C / ELECTRON

    # the sample switch opening between X and H leaves kT C_X/(C_H C_total) on H
    sample_volts = math.sqrt(BOLTZMANN * kelvin * (1 / scalars["c_h_f"] - 1 / scalars["c_total_f"]))
    fraction = release_fraction(scalars)

    # cross term of the clamp-frozen and buffer parts, from the sum of the clamp level and OUT
    shared_power = integrate(*spectrum("noise_shared.txt"), False)
    level_power = integrate(*spectrum("noise_vcb.txt"), False)
    cross = (shared_power - scalars["shared_weight"] ** 2 * level_power - buffer_volts**2) * electrons_per_volt(scalars, "out") ** 2

    parts = {
        "chain_e_rms": chain_volts * electrons_per_volt(scalars, "x"),
        "clamp_e_rms": clamp_volts * electrons_per_volt(scalars, "h"),
        "sample_e_rms": sample_volts * electrons_per_volt(scalars, "h"),
        "residue_e_rms": fraction * reset_charge,
        "buffer_e_rms": buffer_volts * electrons_per_volt(scalars, "out"),
    }
    total_power = sum(value**2 for value in parts.values()) + cross
    if total_power <= 0:
        raise NoiseError(f"the cross term of {cross:.4g} e-^2 leaves no positive total")
    return {**parts, "shared_e_rms": math.copysign(math.sqrt(abs(cross)), cross),
            "input_e_rms": math.sqrt(total_power), "release_fraction": fraction,
            "reset_charge_e_rms": reset_charge, "vref_f_v": scalars["vref_f_v"]}


def main():
    kelvin = os.environ.get("SIGNOFF_TEMP")
    if kelvin is None:
        print("noise_post: SIGNOFF_TEMP is not set", file=sys.stderr)
        return 1
    return records.report("noise_post", lambda folder: estimate(folder, float(kelvin) + 273.15))


if __name__ == "__main__":
    sys.exit(main())
