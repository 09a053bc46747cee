import argparse
import os
import shutil
import sys
from pathlib import Path


def build(args):
    from witradix.layout.build import BuildError, build as run

    try:
        names = run(args.sizes, args.out, args.schematics, say=lambda line: print(line, flush=True))
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name in names:
        print(f"built {name}")
    print((Path(args.out) / "dac10" / "dac10_block.txt").read_text(), end="")
    return 0


def constraint(args):
    from witradix.layout.build import BuildError, constraint_break, read_committed

    try:
        committed, spec = read_committed(args.sizes)
        broken = constraint_break(committed, spec)
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        print("CONSTRAINT ERROR")
        return 2
    if broken is not None:
        print(f"fail: {broken}")
        print("CONSTRAINT FAIL")
        return 1
    points = len(committed.array.unit_currents)
    print(f"CONSTRAINT PASS {args.sizes}: {len(committed.array.sources)} sources meet constraint (4) at {points} "
          "points")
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


def currents(args):
    from witradix.bench.currents import BenchError, measure

    try:
        result = measure(args.netlist, args.sizes, args.point, args.out)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(result.lines()))
    return 0 if result.passed else 1


def second(args):
    from witradix.bench.second import BenchError, measure
    from witradix.lut.spice import SpiceError

    try:
        figures = measure(args.netlist, args.sizes, args.out)
    except (BenchError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        print("SECOND ERROR")
        return 2
    print(f"{'figure':<26}{'measured':>12}{'sizing':>12}")
    print("\n".join(figure.line() for figure in figures))
    passed = all(figure.agrees for figure in figures)
    print(f"SECOND {'PASS' if passed else 'FAIL'} {args.netlist[0]}")
    return 0 if passed else 1


def strips(args):
    from witradix.check.strips import StripError, check_sizes
    from witradix.layout.build import BuildError

    try:
        result = check_sizes(args.sizes)
    except (StripError, BuildError) as error:
        print(f"error: {error}", file=sys.stderr)
        print("STRIPS ERROR")
        return 2
    print("\n".join(result.lines()))
    return 0 if result.passed else 1


def percent(result, count):
    return f"{100 * result.fraction(count):.3f} %"


def radix(args):
    from witradix.redundancy import search_alphas

    table, trials = search_alphas(args.bits, args.sigma, args.lam, target=args.target_yield,
                                  converters=args.converters, seed=args.seed)
    print(f"# equation (8): sigma_u/I_u {args.sigma * 100:.2f} %, lambda {args.lam:g}, {args.bits} bits")
    print(f"# behavioural yield, |INL| and |DNL| <= 0.5 LSB, target {args.target_yield * 100:g} %, seed {args.seed}")
    for trial in trials:
        result = trial.yields["nominal"]
        if result.stopped:
            verdict = (f"{result.converters - result.both} of the first {result.converters} converters fail, "
                       "below target")
        else:
            verdict = (f"INL {percent(result, result.inl)}, DNL {percent(result, result.dnl)}, "
                       f"both {percent(result, result.both)} of {result.converters} converters")
        print(f"# {trial.count} sources: {verdict}")
    print("source  alpha")
    for index, alpha in enumerate(table):
        print(f"{index:<6}  {alpha:.4f}")
    return 0


def conv(args):
    from witradix.redundancy import conventional_sigma

    sigma = conventional_sigma(args.bits)
    print(f"sigma_u/I_u {sigma * 100:.2f} % ({sigma:.6f}) for {args.bits} bits, equation (2)")
    return 0


def correct(args):
    from witradix import model, weights

    measured = weights.read(args.weights)
    bits, table = measured.bits, measured.weights
    patterns, residue = model.precorrect(table, [args.code], bits)
    pattern = patterns[0]
    print(f"code {args.code} of {bits} bits, {len(table)} sources, weight sum {sum(table):g}")
    if measured.run:
        print(f"weights of {measured.run}")
    left = measured.residues
    print("source  weight  switch" + ("  residue (units of source 0)" if left else ""))
    for index in range(len(table) - 1, -1, -1):
        print(f"{index:<6}  {table[index]:<6g}  {'outp' if pattern[index] else 'outn'}"
              + (f"    {left[index]:.3f}" if left else ""))
    print("pattern " + "".join("1" if on else "0" for on in pattern[::-1]) + " (most significant source first, 1 = outp)")
    print(f"residue {residue[0]:.4f}")
    if measured.saturated:
        print("saturated weights (a gap may lie above them): sources "
              + ", ".join(str(index) for index in sorted(measured.saturated)))
    return 0


def yields(args):
    from witradix.model import conventional_yield, precorrected_yield
    from witradix.redundancy import alphas

    # section IV-A and IV-B, one million converters each
    paper = {"pre-corrected": (0.999986, 0.999967), "conventional": (0.999879, 0.962706)}
    table = alphas(16, 0.075, 4)
    spreads = [0.075 * alpha ** 0.5 for alpha in table]
    results = {
        "pre-corrected": precorrected_yield(table, spreads, 12, args.converters, args.seed),
        "conventional": conventional_yield(12, 0.0037, args.converters, args.seed),
    }
    print(f"behavioural Monte Carlo at 12 bits, {args.converters} converters a design, seed {args.seed} "
          "(the paper ran one million), pass: |INL| and |DNL| <= 0.5 LSB (endpoint)")
    print("design                                   INL ours   INL paper  DNL ours   DNL paper")
    labels = {"pre-corrected": "pre-corrected, 16 sources, sigma 7.5 %", "conventional": "conventional binary, sigma 0.37 %"}
    for name, result in results.items():
        print(f"{labels[name]:<40} {percent(result, result.inl):<10} {paper[name][0] * 100:.4f} %  "
              f"{percent(result, result.dnl):<10} {paper[name][1] * 100:.4f} %")
    print("for comparison only, gates nothing")
    return 0


def numbers(text):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a comma-separated list of numbers: {text}") from None


def lut(args):
    from witradix.lut.build import build, temperatures
    from witradix.lut.kit import Kit
    from witradix.lut.report import unit_table, write_all
    from witradix.lut.table import Lut

    kit = Kit(args.kit)
    temps = args.temps or temperatures(args.limits)
    corners = [corner for corner in args.corners.split(",") if corner]
    command = " ".join(["witradix lut", f"--device {args.device}", f"--corners {','.join(corners)}",
                        f"--temps {','.join(f'{value:g}' for value in temps)}", f"--seed {args.seed}"])
    path = build(kit, args.device, corners, temps, args.out, jobs=args.jobs, seed=args.seed, command=command)
    print(f"wrote {path}")
    for written in write_all(path):
        print(f"wrote {written}")
    tables = Lut.read(path)
    if "table" in tables.ratios:
        print("\n".join(unit_table(tables, *args.unit)))
    return 0


def size(args):
    from witradix.size.run import size as run

    sizes = run(args.spec, args.out, say=lambda line: print(line, flush=True))
    print("\n".join(sizes["summary"]))
    return 0


def signoff(args):
    command = shutil.which("signoff")
    if command is None:
        print("error: signoff is not on PATH", file=sys.stderr)
        return 2
    os.execv(command, [command, "run", "signoff/dac10.toml", *args.extra])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="witradix", description="Sizing and layout of the dac10 current-steering DAC.")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("build", help="schematics, netlists and layouts from the committed sizes")
    sub.add_argument("sizes", help="committed sizes, e.g. design/dac10/sizes.json")
    sub.add_argument("--out", default="build", help="build folder (default: build)")
    sub.add_argument("--schematics", default="xschem",
                     help="folder of the xschem templates (default: xschem)")
    sub.set_defaults(run=build)

    sub = commands.add_parser("constraint", help="constraint (4) of the committed counts at every point")
    sub.add_argument("sizes", help="committed sizes, e.g. design/dac10/sizes.json")
    sub.set_defaults(run=constraint)

    sub = commands.add_parser("check-layout", help="guard ring, dummy rows and source centroids of an array's GDS")
    sub.add_argument("gds", nargs="+")
    sub.add_argument("--cell", help="cell to check (default: the single top cell)")
    sub.set_defaults(run=check_layout)

    sub = commands.add_parser("currents", help="source currents of a dac10_array netlist against the sizing")
    sub.add_argument("netlist", help="schematic or extracted netlist holding .subckt dac10_array")
    sub.add_argument("--sizes", default="design/dac10/sizes.json", help="(default: design/dac10/sizes.json)")
    sub.add_argument("--point", default="tt 27 C", help='corner and temperature (default: "tt 27 C")')
    sub.add_argument("--out", default="build/currents", help="folder of the ngspice run (default: build/currents)")
    sub.set_defaults(run=currents)

    sub = commands.add_parser("second", help="full scale, gate-line filter and stack voltages of a dac10 netlist "
                                             "against the sizing")
    sub.add_argument("netlist", nargs="+", help="netlist holding .subckt dac10, then any that hold its cells")
    sub.add_argument("--sizes", default="design/dac10/sizes.json", help="(default: design/dac10/sizes.json)")
    sub.add_argument("--out", default="build/second", help="folder of the ngspice runs (default: build/second)")
    sub.set_defaults(run=second)

    sub = commands.add_parser("strips", help="constraint (4) with the drop along the array's vss strips")
    sub.add_argument("sizes", help="committed sizes, e.g. design/dac10/sizes.json")
    sub.set_defaults(run=strips)

    sub = commands.add_parser("signoff", help="signoff run signoff/dac10.toml; more arguments go to signoff run")
    sub.set_defaults(run=signoff)

    sub = commands.add_parser("radix", help="alpha table of equation (8), sources chosen by behavioural yield")
    sub.add_argument("--bits", type=int, required=True)
    sub.add_argument("--sigma", type=float, required=True, help="sigma_u/I_u of the unit, e.g. 0.075")
    sub.add_argument("--lambda", dest="lam", type=float, default=4.0, help="confidence level (default: 4)")
    sub.add_argument("--target-yield", type=float, default=0.99, help="(default: 0.99)")
    sub.add_argument("--converters", type=int, default=20000, help="(default: 20000)")
    sub.add_argument("--seed", type=int, default=1, help="(default: 1)")
    sub.set_defaults(run=radix)

    sub = commands.add_parser("conv", help="sigma_u/I_u of a conventional binary converter, equation (2)")
    sub.add_argument("--bits", type=int, required=True)
    sub.set_defaults(run=conv)

    sub = commands.add_parser("correct", help="switch pattern of a code after pre-correction")
    sub.add_argument("weights", help="JSON file with bits and weights (source 0 first)")
    sub.add_argument("code", type=int)
    sub.set_defaults(run=correct)

    sub = commands.add_parser("yields", help="behavioural yields beside those of the paper, for comparison")
    sub.add_argument("--converters", type=int, default=20000, help="(default: 20000)")
    sub.add_argument("--seed", type=int, default=1, help="(default: 1)")
    sub.set_defaults(run=yields)

    sub = commands.add_parser("lut", help="ngspice lookup tables of a device at every corner and temperature")
    sub.add_argument("--device", required=True, help="kit device, e.g. nfet_01v8")
    sub.add_argument("--corners", default="tt,ss,ff", help="(default: tt,ss,ff)")
    sub.add_argument("--temps", type=numbers, help="comma-separated, in C (default: those of the limits file)")
    sub.add_argument("--limits", default="signoff/dac10.limits.toml", help="(default: signoff/dac10.limits.toml)")
    sub.add_argument("--kit", help="kit under PDK_ROOT (default: $PDK or sky130A)")
    sub.add_argument("--out", default="build/lut", help="(default: build/lut)")
    sub.add_argument("--jobs", type=int, help="parallel ngspice runs (default: the number of cores)")
    sub.add_argument("--seed", type=int, default=1, help="first mismatch seed (default: 1)")
    sub.add_argument("--unit", type=float, nargs=3, default=(7.0, 0.5, 1.5e-7), metavar=("W", "L", "ID"),
                     help="unit cell whose figures are printed, in um, um and A (default: 7 0.5 1.5e-7)")
    sub.set_defaults(run=lut)

    sub = commands.add_parser("size", help="every size of dac10 from the lookup tables and the solver")
    sub.add_argument("spec", help="design intent, e.g. spec/dac10.toml")
    sub.add_argument("--out", default="build/dac10", help="folder of sizes.json (default: build/dac10)")
    sub.set_defaults(run=size)

    # argparse's REMAINDER refuses a leading option such as --only, so signoff takes what is left over
    args, extra = parser.parse_known_args(argv)
    if extra and args.command != "signoff":
        parser.error(f"unrecognized arguments: {' '.join(extra)}")
    args.extra = extra

    from witradix.lut.kit import KitError
    from witradix.lut.spice import SpiceError
    from witradix.lut.table import LutError
    from witradix.model import ModelError
    from witradix.redundancy import RedundancyError
    from witradix.size.design import SizingError
    from witradix.size.spec import SpecError
    from witradix.weights import WeightsError

    try:
        return args.run(args)
    except (KitError, LutError, ModelError, RedundancyError, SizingError, SpecError, SpiceError,
            WeightsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except BrokenPipeError:
        # output cut short by a reader such as head; keep Python from failing again on the flush at exit
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        return 1


if __name__ == "__main__":
    sys.exit(main())
