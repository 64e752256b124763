"""Supply rejection of the channel, referred to the input in electrons, from the supply deck's files.

Three transfers from VDD are taken as in the noise estimate: to X in the integrating state
weighted by the CDS transfer, to the charge-weighted X and H node in the clamp state, which the
clamp opening freezes, and to OUT in the hold state, unweighted.
"""

import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import noise_post, records  # noqa: E402

# white supply noise of 1 mV rms spread evenly over this band
BAND_HZ = (1.0, 10e6)
SUPPLY_RMS_V = 1e-3
SCALARS = ("f0_hz", "z_x_ohm", "z_h_ohm", "z_out_ohm")
PARTS = (("integrating", "supply_x.txt", "x", True),
         ("clamp", "supply_clamp.txt", "h", False),
         ("hold", "supply_out.txt", "out", False))

SupplyError = records.RecordError


def read_scalars(path):
    values = records.read_named(path, SCALARS)
    for name in SCALARS:
        if values[name] <= 0:
            raise SupplyError(f"{path}: {name} = {values[name]} must be positive")
    return values


def band_grid(frequency):
    low, high = BAND_HZ
    if frequency[0] > low or frequency[-1] < high:
        raise SupplyError(f"the transfer covers {frequency[0]:g} to {frequency[-1]:g} Hz, not the band {low:g} to {high:g} Hz")
    points = int(numpy.log10(high / low) * 200000) + 2
    return numpy.geomspace(low, high, points)


def transfer_squared(frequency, magnitude, grid, weighted):
    """Squared input-referred transfer on the grid, with the CDS transfer 4 sin^2(pi f T) where weighted."""
    power = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(numpy.maximum(magnitude, 1e-30) ** 2)))
    if weighted:
        power = power * 4 * numpy.sin(numpy.pi * grid * noise_post.CDS_WINDOW_S) ** 2
    return power


def estimate(folder):
    scalars = read_scalars(os.path.join(folder, "supply_scalars.txt"))
    density = SUPPLY_RMS_V**2 / (BAND_HZ[1] - BAND_HZ[0])

    figures = {}
    grid = None
    total = 0
    for name, file_name, node, weighted in PARTS:
        frequency, magnitude = noise_post.read_spectrum(os.path.join(folder, file_name))
        if grid is None:
            grid = band_grid(frequency)
        power = transfer_squared(frequency, magnitude * noise_post.electrons_per_volt(scalars, node), grid, weighted)
        total = total + power
        figures[f"{name}_e_per_mv"] = math.sqrt(float(numpy.trapezoid(power, grid)) * density) / (SUPPLY_RMS_V * 1e3)

    worst = int(numpy.argmax(total))
    figures["input_e_per_mv"] = math.sqrt(sum(figures[f"{name}_e_per_mv"] ** 2 for name, *_ in PARTS))
    # a sine of 1 mV rms at the worst frequency
    figures["worst_e_per_mv"] = math.sqrt(total[worst]) * 1e-3
    figures["worst_hz"] = float(grid[worst])
    return figures


def main():
    return records.report("supply_post", estimate)


if __name__ == "__main__":
    sys.exit(main())
