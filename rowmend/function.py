"""Post script of the readout bench: the error of a bright and a dark row read through the pixel."""

import sys

from . import measure
from .post import logged, need, report

NOMINAL_GAIN = 4.0
FULL_SCALE = 1.0  # V at OUT
ROWS = ("bright", "dark")

# A bright row must reach half of full scale and stay within it, and a dark row must stay within 10% of it
BRIGHT_RANGE = (0.5, 1.05)
DARK_LIMIT = 0.1


def steps(found, row):
    """(output step, column step) of one row: OUT from VREFOUT, and COL from the moment X is released."""
    sample, column, output, reference = need(found, f"col_sample_{row}", f"col_read_{row}", f"out_read_{row}", f"vrefout_{row}")
    return output - reference, column - sample


def figures(found):
    readouts = {row: steps(found, row) for row in ROWS}
    full_column = FULL_SCALE / NOMINAL_GAIN
    bright = readouts["bright"][1] / full_column
    if not BRIGHT_RANGE[0] <= bright <= BRIGHT_RANGE[1]:
        raise measure.MeasureError(f"the bright row moved COL by {readouts['bright'][1] * 1e3:.4g} mV, "
                                   f"outside {BRIGHT_RANGE[0]:g} to {BRIGHT_RANGE[1]:g} of full scale")
    if abs(readouts["dark"][1]) > DARK_LIMIT * full_column:
        raise measure.MeasureError(f"the dark row moved COL by {readouts['dark'][1] * 1e3:.4g} mV, so it is not dark")

    result = {"error_pct": measure.error_pct(list(readouts.values()), NOMINAL_GAIN, FULL_SCALE)}
    for row, (output, column) in readouts.items():
        result[f"{row}_error_pct"] = measure.error_pct([(output, column)], NOMINAL_GAIN, FULL_SCALE)
        result[f"{row}_column_mv"] = column * 1e3
        result[f"{row}_out_mv"] = output * 1e3
    return result


def main():
    return report(lambda folder: figures(logged(folder)))


if __name__ == "__main__":
    sys.exit(main())
