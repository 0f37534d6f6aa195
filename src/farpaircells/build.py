# ----------------------------------------------------------------------
# build.py   Writes every primitive's test cells
# ----------------------------------------------------------------------

import argparse
import sys

from .blocks import cgm_bias, lna
from .cells import cascmirror, diffpair, guardring, neutcap, rppdarray
from .kit import KitError, RuleError

GENERATORS = {
    "guardring": guardring,
    "diffpair": diffpair,
    "neutcap": neutcap,
    "cascmirror": cascmirror,
    "rppdarray": rppdarray,
}


def cell_names():
    return ([test.name for module in GENERATORS.values() for test in module.SIZES]
            + [test.name for test in neutcap.SCREEN])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="farpaircells.build")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--spice", default="cells")
    parser.add_argument("--list", action="store_true", help="print the test cell names")
    args = parser.parse_args(argv)
    if args.list:
        print("\n".join(cell_names()))
        return 0
    try:
        for name, module in GENERATORS.items():
            for test in module.SIZES:
                module.write(test, args.gds, args.spice)
                print(f"{name}: {test.name}")
        for test in neutcap.SCREEN:
            neutcap.write_screen(test, args.gds, args.spice)
            print(f"neutcap: {test.name}")
        for target in lna.write(args.spice):
            print(f"lna: {target.name}")
        print(f"cgm_bias: {cgm_bias.write_layout(args.gds).name}")
        print(f"lna: {lna.write_layout(args.gds).name}")
    except (RuleError, KitError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
