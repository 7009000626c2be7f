import os
import sys
from pathlib import Path

from named_values import print_report, read_named_values

READINGS = "latch_inputs.txt"
CHORD_UV = 100.0
PHASES = 8
NAMES = ["chord_high", "chord_low", "base"] + [f"phase{k}" for k in range(PHASES)]

# A chord gain under 100 V/V means the cascade did not amplify the chord, or the readings were
# taken at the wrong time.
LEAST_GAIN = 100e-6  # V/uV


class ReadoutError(ValueError):
    pass


def read_latch_inputs(path):
    """The latch-input differences outp - outn (V) that the deck wrote, by name."""
    return read_named_values(path, NAMES, ReadoutError, "latch-input readings")


def threshold_shifts(readings):
    """Threshold shift (uV) at each ripple phase, with a flag where it lies beyond its chord.

    A phase's change from the base is divided by the chord gain on its own side. The sign is
    turned, so a shift is the threshold with ripple less the one without, as a search finds it.
    """
    base = readings["base"]
    high_step = readings["chord_high"] - base
    low_step = base - readings["chord_low"]
    gain_high = high_step/CHORD_UV
    gain_low = low_step/CHORD_UV
    if gain_high*gain_low <= 0:
        raise ReadoutError(f"the chord gains differ in sign: {1e6*gain_high:.4g} V/V above, {1e6*gain_low:.4g} V/V below")
    if min(abs(gain_high), abs(gain_low)) < LEAST_GAIN:
        raise ReadoutError(f"a chord gain is implausibly small: {1e6*gain_high:.4g} V/V above, {1e6*gain_low:.4g} V/V below")

    shifts = []
    for k in range(PHASES):
        step = readings[f"phase{k}"] - base
        if step/gain_high >= 0:
            input_uv, beyond = step/gain_high, abs(step) > abs(high_step)
        else:
            input_uv, beyond = step/gain_low, abs(step) > abs(low_step)
        shifts.append((-input_uv, beyond))
    return gain_high, gain_low, shifts


def worst_phase(shifts):
    return max(range(len(shifts)), key=lambda k: abs(shifts[k][0]))


def report(readings):
    gain_high, gain_low, shifts = threshold_shifts(readings)
    lines = [f"chord_gain_high = {1e6*gain_high:.6g}", f"chord_gain_low = {1e6*gain_low:.6g}"]
    for k, (shift, beyond) in enumerate(shifts):
        lines.append(f"phase{k}_shift_uv = {shift + 0.0:.6g}" + " beyond the chord, extrapolated"*beyond)
    worst = worst_phase(shifts)
    shift, beyond = shifts[worst]
    lines.append(f"shift_uv = {abs(shift):.6g}" + f" at phase {worst}" + ", beyond the chord, extrapolated"*beyond)
    return lines


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / READINGS
    return print_report(lambda: report(read_latch_inputs(path)), ReadoutError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
