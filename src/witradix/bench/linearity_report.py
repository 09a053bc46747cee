import argparse
import math
import os
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from witradix import model
from witradix.bench.linearity import LIMIT, linearity, nominal_weights
from witradix.layout.build import BuildError, committed_design, read_committed
from witradix.weights import WeightsError, read as read_weights

CORNERS = ("tt", "ss", "ff")
SAMPLE_CORNER = "tt"
SAMPLES = 40
POINT = "tt 27 C"              # behavioural Monte Carlo
CONVERTERS = 2000
SEED = 1
AGREE = 1e-5                   # LSB, command.log against weights.json, which the log prints to 5 decimals
RESIDUE_AGREE = 5e-4 + 1e-9    # units of source 0, printed to 3 decimals
FIGURES = ("inl_lsb", "inl_code", "dnl_lsb", "dnl_code", "within", "gaps", "direct_lsb", "points",
           "seconds_per_point")
WHOLE = ("inl_code", "dnl_code", "within", "gaps", "points")
FIGURE_LINE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")
LIST_LINE = re.compile(r"(weights file|weights|residues|gap|direct codes): (.*)")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}


class ReportError(ValueError):
    pass


# RUN FOLDERS

@dataclass
class Log:
    figures: dict              # name = number lines
    weights: list
    residues: list


@dataclass
class Run:
    name: str
    bits: int
    weights: list
    residues: list
    saturated: list
    currents: np.ndarray       # A
    log: Log
    after: object              # Linearity with the measured weights
    before: object             # Linearity with the weights of the committed units

    @property
    def within(self):
        return bool(self.log.figures["within"])


def read_log(path):
    """The figures and lists that the linearity bench printed. Any other line is refused."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot read ({error})") from None
    figures, lists = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        found = FIGURE_LINE.fullmatch(line)
        if found:
            name, value = found.groups()
            if name in figures:
                raise ReportError(f"{path}:{number}: {name} is printed twice")
            try:
                figures[name] = float(value)
            except ValueError:
                raise ReportError(f"{path}:{number}: {name} = {value!r} is not a number") from None
            if not math.isfinite(figures[name]):
                raise ReportError(f"{path}:{number}: {name} = {value} is not a finite number")
            continue
        found = LIST_LINE.fullmatch(line)
        if not found:
            raise ReportError(f"{path}:{number}: cannot read {line!r}")
        label, rest = found.groups()
        if label in ("weights", "residues"):
            if label in lists:
                raise ReportError(f"{path}:{number}: {label} is printed twice")
            try:
                lists[label] = [int(value) if label == "weights" else float(value) for value in rest.split()]
            except ValueError:
                raise ReportError(f"{path}:{number}: cannot read the {label} {rest!r}") from None

    missing = [name for name in FIGURES if name not in figures] + \
        [f"{label} line" for label in ("weights", "residues") if label not in lists]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    for name in WHOLE:
        if not figures[name].is_integer() or figures[name] < 0:
            raise ReportError(f"{path}: {name} = {figures[name]:g} is not a whole number of at least 0")
        figures[name] = int(figures[name])
    if figures["within"] not in (0, 1):
        raise ReportError(f"{path}: within = {figures['within']} is neither 0 nor 1")
    return Log(figures, lists["weights"], lists["residues"])


def read_run(folder, units):
    """One run folder, its command.log checked against its weights.json."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"{folder}: no such run folder")
    for name in ("weights.json", "command.log"):
        if not (folder / name).is_file():
            raise ReportError(f"{folder}: no {name}")
    written = read_weights(folder / "weights.json")
    for key in ("currents", "residues"):
        if getattr(written, key) is None:
            raise ReportError(f"{folder / 'weights.json'}: no {key}")
    if len(written.weights) != len(units):
        raise ReportError(f"{folder / 'weights.json'}: {len(written.weights)} sources, and the sizes hold "
                          f"{len(units)}")
    log = read_log(folder / "command.log")

    if log.weights != written.weights:
        raise ReportError(f"{folder}: command.log gives the weights {log.weights}, weights.json {written.weights}")
    if len(log.residues) != len(written.residues) or \
            any(abs(a - b) > RESIDUE_AGREE for a, b in zip(log.residues, written.residues)):
        raise ReportError(f"{folder}: the residues of command.log differ from those of weights.json")
    currents = np.asarray(written.currents, dtype=float)
    after = linearity(written.weights, currents, written.bits)
    before = linearity(nominal_weights(units), currents, written.bits)
    for name, value in (("inl_lsb", after.inl_lsb), ("dnl_lsb", after.dnl_lsb)):
        if abs(log.figures[name] - value) > AGREE:
            raise ReportError(f"{folder}: command.log gives {name} = {log.figures[name]}, and the weights and "
                              f"currents of weights.json give {value:.6f}")
    if bool(log.figures["within"]) != within(after.inl_lsb, after.dnl_lsb):
        raise ReportError(f"{folder}: command.log gives within = {log.figures['within']} for INL "
                          f"{after.inl_lsb:.5f} and DNL {after.dnl_lsb:.5f} LSB")
    return Run(folder.name, written.bits, list(written.weights), list(written.residues), list(written.saturated),
               currents, log, after, before)


def sample_name(number):
    return f"{SAMPLE_CORNER}_sample_{number}"


def read_runs(runs, units, corners=CORNERS, samples=SAMPLES):
    """The corner runs and the samples 1 to samples, every one of them and no other."""
    runs = Path(runs)
    if not runs.is_dir():
        raise ReportError(f"{runs}: no such folder of runs")
    if not isinstance(samples, int) or samples < 1:
        raise ReportError(f"the number of samples must be a whole number of at least 1, not {samples!r}")
    pattern = re.compile(re.escape(SAMPLE_CORNER) + r"_sample_([1-9][0-9]*)")
    found = {int(match.group(1)) for entry in runs.iterdir() if (match := pattern.fullmatch(entry.name))}
    missing = sorted(set(range(1, samples + 1)) - found)
    if missing:
        shown = ", ".join(sample_name(number) for number in missing[:3]) + (" and more" if len(missing) > 3 else "")
        raise ReportError(f"{runs}: {samples - len(missing)} of the {samples} samples, missing {shown}")
    extra = sorted(found - set(range(1, samples + 1)))
    if extra:
        raise ReportError(f"{runs}: {sample_name(extra[0])} lies beyond the {samples} samples asked for")

    read = {name: read_run(runs / name, units) for name in corners}
    drawn = [read_run(runs / sample_name(number), units) for number in range(1, samples + 1)]
    bits = {run.bits for run in list(read.values()) + drawn}
    if len(bits) > 1:
        raise ReportError(f"{runs}: the runs measure {' and '.join(str(value) for value in sorted(bits))} bits")
    return read, drawn


# SPREAD OVER CONVERTERS

def within(inl, dnl):
    return np.logical_and(np.asarray(inl) <= LIMIT, np.asarray(dnl) <= LIMIT)


@dataclass
class Spread:
    inl: np.ndarray            # LSB, max |INL| of each converter
    dnl: np.ndarray            # LSB, max |DNL|
    passed: np.ndarray         # both within LIMIT
    names: list = None

    @property
    def count(self):
        return int(self.inl.size)

    @property
    def within(self):
        return int(self.passed.sum())

    def largest(self, figure):
        """The largest value of inl or dnl and the name of its converter, the first of equals."""
        values = getattr(self, figure)
        index = int(np.argmax(values))
        return float(values[index]), (self.names[index] if self.names else None)


def sample_spread(drawn):
    """The samples' figures as their command.log prints them."""
    return Spread(np.array([run.log.figures["inl_lsb"] for run in drawn]),
                  np.array([run.log.figures["dnl_lsb"] for run in drawn]),
                  np.array([run.within for run in drawn]), [run.name for run in drawn])


@dataclass
class Sized:
    units: list
    means: np.ndarray          # currents of single smallest cells
    spreads: np.ndarray
    margin: float              # the sizing's factor on every spread


def sized_design(sizes, point=POINT):
    committed, spec = read_committed(sizes)
    design = committed_design(committed, spec)
    chosen = [item for item in design.points if item.name == point]
    if not chosen:
        raise ReportError(f"{sizes}: no figures at {point} (found {', '.join(item.name for item in design.points)})")
    units = [source.units for source in sorted(committed.array.sources, key=lambda item: item.index)]
    return Sized(units, np.array(design.currents(chosen[0])), np.array(design.spreads(chosen[0])),
                 spec.spread_margin)


def behavioural(means, spreads, bits, converters=CONVERTERS, seed=SEED):
    """Largest |INL| and |DNL| of the converters that model.precorrected_yield draws."""
    inl, dnl = model.precorrected_spread(means, spreads, bits, converters, seed)
    return Spread(inl, dnl, within(inl, dnl))


# FIGURES.RST

def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def share(count, total):
    return f"{count} of {total} ({100 * count / total:.1f}%)"


def weights_rows(corners, units):
    rows = []
    for index, count in enumerate(units):
        cells = []
        for run in corners.values():
            cell = f"{run.weights[index]} ({run.residues[index]:.3f})"
            cells.append(cell + " s" if index in run.saturated else cell)
        rows.append([str(index), str(count)] + cells)

    def figure(label, text):
        rows.append([label, ""] + [text(run.log.figures) for run in corners.values()])

    figure("max \\|INL\\|, LSB (code)", lambda values: f"{values['inl_lsb']:.3f} ({values['inl_code']})")
    figure("max \\|DNL\\|, LSB (code)", lambda values: f"{values['dnl_lsb']:.3f} ({values['dnl_code']})")
    figure("within 0.5 LSB", lambda values: "yes" if values["within"] else "no")
    figure("gaps", lambda values: str(values["gaps"]))
    figure("direct codes, LSB", lambda values: f"{values['direct_lsb']:.3f}")
    figure("operating points", lambda values: str(values["points"]))
    figure("seconds per point", lambda values: f"{values['seconds_per_point']:.3f}")
    return rows


def spread_rows(samples, model_spread):
    rows = [["converters", str(samples.count), str(model_spread.count)],
            ["within 0.5 LSB on both", share(samples.within, samples.count),
             share(model_spread.within, model_spread.count)]]
    for figure, label in (("inl", "INL"), ("dnl", "DNL")):
        value, name = samples.largest(figure)
        rows.append([f"largest max \\|{label}\\|, LSB", f"{value:.3f} ({name})",
                     f"{model_spread.largest(figure)[0]:.3f}"])
        rows.append([f"median max \\|{label}\\|, LSB", f"{np.median(getattr(samples, figure)):.3f}",
                     f"{np.median(getattr(model_spread, figure)):.3f}"])
    return rows


def rst(command, label, corners, units, samples, model_spread, sized, seed=SEED):
    names = ", ".join(corners)
    lines = [f".. Generated by {command} from the runs of {label}.", "",
             "Measured linearity", "==================", "",
             f"The linearity bench measured the weights of dac10 by Fig. 4 at {names} and set every code by Fig. 6 "
             f"with them (run: {label}). Each weight is followed by its residue in units of source 0, and "
             "saturated sources are marked s. The direct codes row gives the largest difference of the directly "
             "simulated levels from the summed ones.", ""]
    lines += table(f"Measured weights at {names}", ["Source", "Units"] + list(corners),
                   weights_rows(corners, units))
    lines += [f"The {samples.count} mismatch samples at {SAMPLE_CORNER} are set beside a behavioural Monte Carlo "
              f"of the committed sizes at {POINT}. It draws {model_spread.count} converters with seed {seed} from "
              f"the sizing's source currents and spreads, which carry its margin of {sized.margin:g}, then measures "
              "each by Fig. 4 with an ideal comparator and sets its codes by Fig. 6. "
              f"{share(model_spread.within, model_spread.count)} behavioural converters are within 0.5 LSB on "
              "both INL and DNL.", ""]
    lines += table("Mismatch samples and the behavioural model",
                   ["Figure", f"Samples at {SAMPLE_CORNER}", f"Behavioural model at {POINT}"],
                   spread_rows(samples, model_spread))
    lines += [".. figure:: inl_dnl.png", "",
              f"   INL and DNL against code at {names}, after pre-correction with the measured weights (solid) and "
              "before it, with the weights of the committed unit counts on the same currents (dashed). "
              f"Run: {label}.", "",
              ".. figure:: mc_histogram.png", "",
              f"   Largest \\|INL\\| and \\|DNL\\| of the {samples.count} mismatch samples and of "
              f"{model_spread.count} behavioural converters at {POINT}. Run: {label}.", ""]
    return "\n".join(lines)


# PLOTS

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def plot_linearity(corners, label, path):
    """INL and DNL of every corner, before pre-correction dashed and after it solid."""
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(10, 7), sharex=True)
    cycle = iter(plt.get_cmap("tab10").colors[3:])
    for name, run in corners.items():
        colour = COLOURS.get(name) or next(cycle)
        codes = np.arange(run.after.inl.size)
        for found, style, when in ((run.before, "--", "before"), (run.after, "-", "after")):
            top.plot(codes, found.inl, style, color=colour, linewidth=0.8, alpha=0.6 if when == "before" else 1,
                     label=f"{name} {when}, {found.inl_lsb:.3f} LSB")
            bottom.plot(codes[1:], found.dnl, style, color=colour, linewidth=0.6,
                        alpha=0.6 if when == "before" else 1, label=f"{name} {when}, {found.dnl_lsb:.3f} LSB")
    for axis, name in ((top, "INL"), (bottom, "DNL")):
        for limit in (-LIMIT, LIMIT):
            axis.axhline(limit, color="tab:red", linestyle=":", linewidth=1)
        axis.set_ylabel(f"{name} (LSB)")
        axis.grid(alpha=0.3)
        axis.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    bottom.set_xlabel("code")
    top.set_title(f"dac10 INL and DNL, before (dashed) and after (solid) pre-correction\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def plot_spread(samples, model_spread, label, path):
    """Histograms of the samples' largest |INL| and |DNL| with the behavioural model's as densities."""
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    for axis, figure_name, name in ((axes[0], "inl", "INL"), (axes[1], "dnl", "DNL")):
        measured, drawn = getattr(samples, figure_name), getattr(model_spread, figure_name)
        top = max(measured.max(), drawn.max(), LIMIT) * 1.1
        bins = np.linspace(0, top, 36)
        axis.hist(measured, bins=bins, density=True, color="tab:blue", alpha=0.6,
                  label=f"{samples.count} samples at {SAMPLE_CORNER}")
        axis.hist(drawn, bins=bins, density=True, histtype="step", color="black", linewidth=1.2,
                  label=f"{model_spread.count} behavioural at {POINT}")
        axis.axvline(LIMIT, color="tab:red", linestyle="--", linewidth=1, label=f"{LIMIT} LSB limit")
        axis.set_xlabel(f"largest |{name}| (LSB)")
        axis.set_ylabel("density")
        axis.legend(fontsize=7, frameon=False)
    figure.suptitle(f"dac10 linearity over mismatch: {samples.within} of {samples.count} samples and "
                    f"{model_spread.within} of {model_spread.count} behavioural converters within {LIMIT} LSB\n"
                    f"{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


# COMMAND

def command_line(args):
    """The command as run, its paths relative to the current folder."""
    parts = ["python3 -m witradix.bench.linearity_report", shlex.quote(os.path.relpath(args.runs)),
             "--sizes", shlex.quote(os.path.relpath(args.sizes)), "--out", shlex.quote(os.path.relpath(args.out)),
             "--run", shlex.quote(args.run)]
    if tuple(args.corners) != CORNERS:
        parts += ["--corners"] + [shlex.quote(name) for name in args.corners]
    if args.samples != SAMPLES:
        parts += ["--samples", str(args.samples)]
    return " ".join(parts)


def report(args, say=print):
    if not args.run.strip():
        raise ReportError("--run must name the run that made the folders")
    if len(set(args.corners)) != len(args.corners):
        raise ReportError(f"--corners names a corner twice: {' '.join(args.corners)}")
    sized = sized_design(args.sizes)
    corners, drawn = read_runs(args.runs, sized.units, args.corners, args.samples)
    bits = drawn[0].bits
    samples = sample_spread(drawn)
    model_spread = behavioural(sized.means, sized.spreads, bits)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "figures.rst").write_text(rst(command_line(args), args.run, corners, sized.units, samples,
                                         model_spread, sized))
    plot_linearity(corners, args.run, out / "inl_dnl.png")
    plot_spread(samples, model_spread, args.run, out / "mc_histogram.png")
    for name in ("figures.rst", "inl_dnl.png", "mc_histogram.png"):
        say(f"wrote {out / name}")
    return samples, model_spread


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m witradix.bench.linearity_report",
                                     description="tables and plots of the linearity bench's corner and mismatch "
                                                 "runs beside a behavioural Monte Carlo of the committed sizes")
    parser.add_argument("runs", help="folder holding the run folders (tt, ss, ff, tt_sample_N)")
    parser.add_argument("--sizes", default="design/dac10/sizes.json")
    parser.add_argument("--out", required=True)
    parser.add_argument("--run", required=True, help="the run that made the folders, as the figures name it")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    try:
        report(args)
    except (ReportError, WeightsError, BuildError, model.ModelError) as error:
        print(f"linearity_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
