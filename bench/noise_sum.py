import math
import os
import sys
from pathlib import Path

from named_values import print_report, read_named_values

PARTS = "noise_parts.txt"
# The column .noise of the later conversions, and of conversion 0 after a release, each with the
# sink's output gates in the state that the transient shows at that conversion's two fires.
SPECTRA = "noise_spectra.txt"
SPECTRA_CONVERSION0 = "noise_spectra_conversion0.txt"
PART_NAMES = ["gain1", "gain2", "gain3", "gain4", "gain_latch", "cg2", "cg3", "cg4", "co2", "co3", "co4",
              "charge1_fire1", "charge1_fire2", "charge2", "charge3", "charge4", "nut", "kelvin", "dt"]
SPECTRUM_NAMES = ["frequency", "onoise_spectrum", "pixel_spectrum"]

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# StrongARM with 1x0.5 um inputs and a few fF on its integrating nodes is taken at 1 mVrms at its
# inputs, above what kT/C of those nodes over the input-pair gain gives.
LATCH_INPUT_VRMS = 1e-3

# The pixel devices' noise may exceed the total by rounding where both are tiny.
ROUNDING = 1e-6


class NoiseError(ValueError):
    pass


def read_parts(path):
    """The deck's scalar readings (SI units) by name."""
    return read_named_values(path, PART_NAMES, NoiseError, "noise parts", positive=True)


def read_spectra(path):
    """Frequency (Hz), total and pixel output noise densities (V/sqrt(Hz)) as written by wrdata."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseError(f"no noise spectra: {error}") from None

    if not lines or lines[0] != SPECTRUM_NAMES:
        raise NoiseError(f"{path} must start with the columns {' '.join(SPECTRUM_NAMES)}")
    rows = []
    for words in lines[1:]:
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise NoiseError(f"unreadable line in {path}: {' '.join(words)!r}") from None
        if len(row) != 3 or not all(math.isfinite(value) and value >= 0 for value in row):
            raise NoiseError(f"unreadable line in {path}: {' '.join(words)!r}")
        rows.append(row)
    if len(rows) < 10:
        raise NoiseError(f"{path} holds {len(rows)} frequencies, too few to integrate")
    for before, after in zip(rows, rows[1:]):
        if after[0] <= before[0]:
            raise NoiseError(f"the frequencies in {path} do not rise at {after[0]:.6g} Hz")
    for frequency, total, pixel in rows:
        if pixel > total * (1 + ROUNDING):
            raise NoiseError(f"the pixel noise exceeds the total at {frequency:.6g} Hz")
    return rows


def sampled_power(rows, column, dt):
    """Power (V^2) of a density column seen as the difference of two samples dt apart.

    The difference weights the spectrum by 2*(1 - cos(2*pi*f*dt)), which doubles white noise and
    drops what the two samples share (flicker noise and slow drift). Trapezoids in f.
    """
    def weighted(row):
        return 2 * (1 - math.cos(2 * math.pi * row[0] * dt)) * row[column] ** 2

    return sum(0.5 * (weighted(a) + weighted(b)) * (b[0] - a[0]) for a, b in zip(rows, rows[1:]))


def noise_parts(parts, rows):
    """Input-referred noise (Vrms) of each part, the channel's own total and the pixel."""
    kt = BOLTZMANN * parts["kelvin"]
    twice_nut = 2 * parts["nut"]
    total_power = sampled_power(rows, 1, parts["dt"])
    pixel_power = sampled_power(rows, 2, parts["dt"])
    if pixel_power > total_power * (1 + ROUNDING):
        raise NoiseError("the pixel's sampled noise exceeds the column's")

    result = {}
    result["col"] = math.sqrt(max(total_power - pixel_power, 0.0))
    result["pixel"] = math.sqrt(pixel_power)

    # Both stage-1 fires start from the same gate reset, so its kT/C cancels in their difference
    # and only the partition noise of the two fires is left.
    fires = CHARGE / parts["charge1_fire1"] + CHARGE / parts["charge1_fire2"]
    result["transfer"] = twice_nut * math.sqrt(fires) / parts["gain1"]

    # Each later stage adds the reset of its own gates and its partition noise. The precharge of
    # the stage before ends after the stage's diode has opened, so its kT/C adds too; it is referred
    # through the gain to the stage's gates, which is at most the gain to the node before the
    # coupling capacitor. Stage 1's outputs are precharged while stage 2's diode still settles,
    # which takes their kT/C out.
    later = (kt / parts["cg2"] + twice_nut ** 2 * CHARGE / parts["charge2"]) / parts["gain2"] ** 2
    later += (kt / parts["cg3"] + kt / parts["co2"] + twice_nut ** 2 * CHARGE / parts["charge3"]) / parts["gain3"] ** 2
    later += (kt / parts["cg4"] + kt / parts["co3"] + twice_nut ** 2 * CHARGE / parts["charge4"]) / parts["gain4"] ** 2
    result["later"] = math.sqrt(later)
    result["latch"] = math.sqrt(LATCH_INPUT_VRMS ** 2 + kt / parts["co4"]) / parts["gain_latch"]

    own = ["col", "transfer", "later", "latch"]
    result["noise"] = math.sqrt(sum(result[name] ** 2 for name in own))
    result["total"] = math.sqrt(result["noise"] ** 2 + result["pixel"] ** 2)
    return result


def report(parts, rows, rows_conversion0):
    """Figure lines: the parts of the later conversions, conversion 0's column and own noise,
    and noise_uvrms, the larger own noise of the two, which the noise row judges.

    Conversion 0 differs from the later conversions only in the column .noise; the sampled and
    partition parts are those read from the later conversions.
    """
    steady = noise_parts(parts, rows)
    first = noise_parts(parts, rows_conversion0)
    worst = max(steady["noise"], first["noise"])
    lines = [f"{name}_uvrms = {1e6 * steady[name]:.6g}" for name in ["col", "pixel", "transfer", "later", "latch"]]
    lines.append(f"noise_steady_uvrms = {1e6 * steady['noise']:.6g}")
    lines.append(f"col_conversion0_uvrms = {1e6 * first['col']:.6g}")
    lines.append(f"noise_conversion0_uvrms = {1e6 * first['noise']:.6g}")
    lines.append(f"noise_uvrms = {1e6 * worst:.6g}")
    lines.append(f"total_uvrms = {1e6 * math.sqrt(worst ** 2 + steady['pixel'] ** 2):.6g}")
    return lines


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    return print_report(lambda: report(read_parts(folder / PARTS), read_spectra(folder / SPECTRA),
                                       read_spectra(folder / SPECTRA_CONVERSION0)), NoiseError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
