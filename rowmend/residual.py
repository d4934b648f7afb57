"""The residual bench: the trim search at 27 C and 1.8 V, then a dark readout at the row's temperature and supply."""

import os
import sys

from . import readout, spice, trim

SEARCH_TEMP = 27.0
SEARCH_VDD = 1.8


def main(logic=False):
    header, netlist, folder = readout.environment()
    die = readout.Die(header, netlist, folder, logic=logic)
    try:
        code, found, reads = trim.search(lambda code: die.read(code, SEARCH_TEMP, SEARCH_VDD))
        final = die.read(code)
    except (trim.TrimSearchError, spice.SpiceError) as error:
        print(f"Error: {error}")
        return 1
    print(f"code = {code}")
    print(f"search_reads = {len(reads)}")
    print(f"search_mv = {found:.6g}")
    print(f"residual_mv = {final:.6g}")
    print(f"dark_mv = {final:.6g}")
    print(f"condition_temp = {float(os.environ.get('SIGNOFF_TEMP', 'nan')):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(logic="--logic" in sys.argv[1:]))
