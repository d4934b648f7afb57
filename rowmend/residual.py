"""The residual and trimmed benches: the trim search at 27 C and 1.8 V, then dark readouts, held and through the pixel, at the row's temperature and supply."""

import sys

from . import readout, roles, spice, trim

SEARCH_TEMP = 27.0
SEARCH_VDD = 1.8


def main(argv):
    if argv not in ([], ["--logic"]):
        raise SystemExit("usage: python3 -m rowmend.residual [--logic]")
    logic = argv == ["--logic"]
    header, netlist, folder = readout.environment()
    try:
        die = readout.Die(header, netlist, folder, logic=logic)
        code, _, _ = trim.search(lambda code: die.read(code, SEARCH_TEMP, SEARCH_VDD))
        dark = die.read(code)
        through = None if logic else die.read(code, pixel=True)
    except (trim.TrimSearchError, spice.SpiceError, roles.RoleError) as error:
        print(f"Error: {error}")
        return 1

    # FIGURES
    print(f"{'dark_mv' if logic else 'residual_mv'} = {dark:.6g}")
    if through is not None:
        print(f"readout_mv = {through:.6g}")
    print(f"code = {code}")
    print(f"reads = {die.runs}")
    print(f"read_cpu_s = {max(die.cpu_seconds):.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
