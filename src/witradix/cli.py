import argparse
import os
import shutil
import sys


def cells(args):
    from witradix.layout.build import build_cells

    for name in build_cells(args.out, args.schematics):
        print(f"drew {name}")
    return 0


def check_layout(args):
    from witradix.check.layout import LayoutCheckError, check

    failed = False
    for gds in args.gds:
        try:
            result = check(gds, args.cell)
        except LayoutCheckError as error:
            print(f"error: {error}", file=sys.stderr)
            print(f"LAYOUT CHECK ERROR {gds}")
            return 2
        print("\n".join(result.lines()))
        failed |= not result.passed
    return 1 if failed else 0


def signoff(args):
    command = shutil.which("signoff")
    if command is None:
        print("error: signoff is not on PATH", file=sys.stderr)
        return 2
    os.execv(command, [command, "run", "signoff/dac10.toml", *args.extra])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="witradix", description="Sizing and layout of the dac10 current-steering DAC.")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("cells", help="draw the central cells and write their schematics")
    sub.add_argument("--out", default="build", help="build folder (default: build)")
    sub.add_argument("--schematics", default="xschem", help="folder of the xschem schematics (default: xschem)")
    sub.set_defaults(run=cells)

    sub = commands.add_parser("check-layout", help="guard ring and dummy rows of an array's GDS")
    sub.add_argument("gds", nargs="+")
    sub.add_argument("--cell", help="cell to check (default: the single top cell)")
    sub.set_defaults(run=check_layout)

    sub = commands.add_parser("signoff", help="signoff run signoff/dac10.toml; more arguments go to signoff run")
    sub.set_defaults(run=signoff)

    # argparse's REMAINDER refuses a leading option such as --only, so signoff takes what is left over
    args, extra = parser.parse_known_args(argv)
    if extra and args.command != "signoff":
        parser.error(f"unrecognized arguments: {' '.join(extra)}")
    args.extra = extra
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
