import argparse
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from witradix import model
from witradix.bench.currents import BenchError
from witradix.bench import ngshared
from witradix.bench.ngshared import SpiceError
from witradix.bench.second import ports
from witradix.size.spec import SpecError, read as read_spec
from witradix.weights import WeightsError, dump as dump_weights, read as read_weights

CELL = "dac10"
SPEC = "spec/dac10.toml"
LIMIT = 0.5                  # LSB, inl and dnl rows
DIRECT_BOUND = 0.1           # LSB, direct codes against the summation
TIE = 1e-3                   # LSB, numerical noise of an operating point
MODEL_AGREE = 0.01           # LSB, INL of the bench's weights against the model's
HOLD = 1e-3                  # ohm, output to its held source
RELTOL = 1e-5
STEADY = 0.05                # V, largest swing of a net given a nodeset
DIRECT_CODES = 8


# THE BLOCK IN ONE SESSION

class Block:
    """The netlist of dac10 in one ngspice session, its d inputs and output loads altered between operating points."""

    def __init__(self, session, header, netlist, vdd, drop, load, reference, folder):
        self.session = session
        self.names = ports(netlist)
        bits = sorted((name for name in self.names if name.startswith("d[")), key=lambda name: int(name[2:-1]))
        if set(self.names) != {"vdd", "vss", "iref", "outp", "outn"} | set(bits) or \
                [int(name[2:-1]) for name in bits] != list(range(len(bits))):
            raise BenchError(f"{CELL} has the ports {' '.join(self.names)}, not vdd vss iref outp outn and d[k-1:0]")
        self.count = len(bits)
        self.vdd, self.drop, self.load = vdd, drop, load
        self.points = 0
        self.seconds = 0.0
        self.state = None
        self.loaded = False
        self.stepping = False
        self.stepped = 0           # points solved by gmin stepping

        elements = [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", f"iiref vdd iref dc {reference:g}"]
        for side in ("p", "n"):
            elements += [f"vsense{side} hold{side} out{side} 0", f"rload{side} hold{side} supply{side} {HOLD:g}",
                         f"vload{side} supply{side} 0 {vdd - drop:.6g}"]
        elements += [f"vd{k} d[{k}] 0 0" for k in range(self.count)]
        elements.append(f"xdut {' '.join(self.names)} {CELL}")
        # The default reltol of 1e-3 left 0.007 LSB between a trial set's point and the sum of its sources'
        # points, which is seven times the tie band of the comparator; 1e-5 costs no more iterations.
        head = ["* linearity bench of dac10", f".include {Path(header).resolve()}",
                f".include {Path(netlist).resolve()}", f".option reltol={RELTOL:g}"] + elements

        # A point from the kit's own start takes about 80 iterations. The block's nets that stay put between
        # every d low and every d high (the bias, the unit drains) given as nodesets cut a point to about 10,
        # and the answer is still the free solution. Nets that swing with d are left to the solver.
        for setting in ("set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue"):
            session.command(setting)
        first = Path(folder) / "linearity_first.sp"
        first.write_text("\n".join(head + [".end"]) + "\n")
        session.command(f"source {first}")
        low = self._nets()
        for k in range(self.count):
            session.command(f"alter vd{k} = {vdd:g}")
        high = self._nets()
        nodesets = [f".nodeset v({name})={value:.9g}" for name, value in low.items()
                    if name in high and abs(high[name] - value) < STEADY]
        if not nodesets:
            raise BenchError(f"no net of {CELL} stays within {STEADY} V between every d low and every d high")
        session.command("remcirc")
        bench = Path(folder) / "linearity.sp"
        bench.write_text("\n".join(head + nodesets + [".end"]) + "\n")
        session.command(f"source {bench}")
        self.state = np.zeros(self.count, dtype=bool)

    def _nets(self):
        self.session.command("op")
        plot = self.session.plot()
        nets = {name: self.session.vector(name)[0] for name in self.session.vectors(plot)
                if name.startswith("xdut.") and name.count(".") == 1}
        self.session.command(f"destroy {plot}")
        return nets

    def outputs(self, pattern, loaded=False):
        """I(outp) and I(outn), sunk by the block, with pattern True on outp."""
        pattern = np.asarray(pattern, dtype=bool)
        if pattern.shape != (self.count,):
            raise BenchError(f"a pattern of {pattern.shape} for {self.count} sources")
        for k in np.flatnonzero(pattern != self.state):
            self.session.command(f"alter vd{k} = {self.vdd if pattern[k] else 0:g}")
        self.state = pattern.copy()
        if loaded != self.loaded:
            for side in ("p", "n"):
                self.session.command(f"alter rload{side} = {self.load if loaded else HOLD:g}")
                self.session.command(f"alter vload{side} = {self.vdd if loaded else self.vdd - self.drop:.6g}")
            self.loaded = loaded
        start = time.perf_counter()
        values = self.session.operating_point(["i(vsensep)", "i(vsensen)"])
        self.seconds += time.perf_counter() - start
        self.points += 1

        # At ff -40 C plain Newton runs out of iterations at every point and gmin stepping then converges, so
        # once that is seen the run goes to gmin stepping first. Both end on the same free solution.
        if any("gmin stepping" in line for line in self.session.notes):
            self.stepped += 1
            if not self.stepping:
                self.session.command("option noopiter")
                self.stepping = True
        return values["i(vsensep)"], values["i(vsensen)"]


# MEASUREMENT

@dataclass
class Decision:
    source: int
    trial: tuple               # sources on outp in phase 2
    phase1: float              # A, I(outp) with source j alone
    phase2: float              # A, I(outp) with the trial set


@dataclass
class Measured:
    measurement: model.Measurement
    currents: np.ndarray       # A, I(outp) of each source alone less the idle output
    idle: float                # A, I(outp) with every source on outn
    decisions: list = field(default_factory=list)


def measure(outp, count):
    """Fig. 4 with the comparator's every decision the sign of I(outp, phase 1) - I(outp, phase 2).

    outp(pattern) gives I(outp) of one operating point. A pattern met twice is one operating point."""
    known = {}

    def current(pattern):
        key = tuple(bool(value) for value in pattern)
        if key not in known:
            known[key] = float(outp(np.array(key)))
        return known[key]

    idle = current(np.zeros(count, dtype=bool))
    alone = np.eye(count, dtype=bool)
    phase1 = [current(alone[j]) for j in range(count)]
    decisions = []

    def compare(j, trial):
        phase2 = current(trial)
        decisions.append(Decision(j, tuple(int(i) for i in np.flatnonzero(trial)), phase1[j], phase2))
        return np.asarray(phase1[j] - phase2 < 0)

    # Every source's point carries the idle leakage of the others once, so the sum over a set would carry it
    # once a member; it is taken off each source.
    currents = np.array(phase1) - idle
    return Measured(model.measure(compare, count), currents, idle, decisions)


def residues(measured):
    """I_j minus its kept sum, in currents of source 0; source 0 has none."""
    selected = measured.measurement.selected
    currents = measured.currents
    kept = (selected * currents).sum(axis=-1)
    result = (currents - kept) / currents[0]
    result[0] = 0.0
    return result


def gaps(values, g):
    """Sources whose final residue exceeds g units of source 0."""
    return [j for j, value in enumerate(values) if value > g]


# LEVELS

@dataclass
class Linearity:
    inl: np.ndarray
    dnl: np.ndarray

    @property
    def inl_lsb(self):
        return float(np.abs(self.inl).max())

    @property
    def dnl_lsb(self):
        return float(np.abs(self.dnl).max())

    @property
    def inl_code(self):
        return int(np.abs(self.inl).argmax())

    @property
    def dnl_code(self):
        # the step into this code
        return int(np.abs(self.dnl).argmax()) + 1


def linearity(weights, currents, bits):
    return Linearity(*model.linearity(model.corrected_levels(weights, currents, bits)))


def against_model(measured, bits, noise):
    """The bench's weights against Fig. 4 on the same currents with the ideal comparator.

    Returns the model's weights and the largest INL difference; raises when a weight differs with no
    decision of that source inside the numerical noise (A)."""
    count = measured.currents.size
    reference = model.measure(model.ideal_comparator(measured.currents), count).weights
    weights = measured.measurement.weights
    for j in np.flatnonzero(weights != reference):
        ties = [d for d in measured.decisions if d.source == j and abs(d.phase1 - d.phase2) < noise]
        if not ties:
            raise BenchError(f"source {j}: the bench measured weight {weights[j]} and the model gives "
                             f"{reference[j]} on the same currents, with no decision inside {noise:.3g} A")
    bench = linearity(weights, measured.currents, bits).inl
    ideal = linearity(reference, measured.currents, bits).inl
    return reference, float(np.abs(bench - ideal).max())


# DIRECT CODES

def direct_codes(weights, bits, count=DIRECT_CODES):
    """0, the full-scale code, the major carry and the codes on both sides of the steps that switch most sources.

    Steps are taken whole until count codes are reached, so one more code than count can come back."""
    top = 2 ** bits - 1
    patterns, _ = model.precorrect(np.asarray(weights), np.arange(top + 1), bits)
    switched = (patterns[1:] != patterns[:-1]).sum(axis=-1)
    codes = [0, top, top // 2, top // 2 + 1]
    for step in np.argsort(-switched, kind="stable"):
        if len(codes) >= count:
            break
        for code in (int(step), int(step) + 1):
            if code not in codes:
                codes.append(code)
    return sorted(codes)


def bending(codes, summed, direct):
    """Largest difference in LSB of the direct levels from the summed ones, each set against its endpoint line.

    The codes must include 0 and the full-scale code; the LSB is that of the summed set."""
    codes = np.asarray(codes)
    summed = np.asarray(summed, dtype=float)
    direct = np.asarray(direct, dtype=float)
    if codes.ndim != 1 or codes.size < 3 or summed.shape != codes.shape or direct.shape != codes.shape:
        raise BenchError("direct codes: codes, summed and direct levels must be lists of the same length, 3 or more")
    if not (np.all(np.isfinite(summed)) and np.all(np.isfinite(direct))):
        raise BenchError("direct codes: a level is not a finite number")
    order = np.argsort(codes)
    codes, summed, direct = codes[order], summed[order], direct[order]
    span = codes[-1] - codes[0]
    if codes[0] != 0 or span <= 0:
        raise BenchError("direct codes must include code 0 and the full-scale code")

    def deviation(values):
        line = values[0] + (values[-1] - values[0]) * (codes - codes[0]) / span
        return values - line

    lsb = (summed[-1] - summed[0]) / span
    if lsb <= 0:
        raise BenchError("direct codes: the summed levels do not rise from code 0 to full scale")
    return float(np.abs(deviation(direct) - deviation(summed)).max() / lsb)


# RUN

def nominal_weights(units):
    """Weights of the design's unit counts, as Fig. 4 would measure them with no mismatch."""
    units = np.asarray(units, dtype=float)
    return model.measure(model.ideal_comparator(units), units.size).weights


def run(header, netlist, folder, spec, run_name, out=sys.stdout, session=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", spec.vdd))
    with open(folder / "ngspice.log", "w") as log:
        session = session or ngshared.session()
        session.log = log
        block = Block(session, header, netlist, vdd, spec.dc_drop, spec.load, spec.reference_current, folder)
        bits = spec.bits

        measured = measure(lambda pattern: block.outputs(pattern)[0], block.count)
        weights = measured.measurement.weights
        currents = measured.currents
        lsb = currents.sum() / (2 ** bits - 1)
        found = linearity(weights, currents, bits)
        reference, model_inl = against_model(measured, bits, TIE * lsb)
        if model_inl > MODEL_AGREE:
            raise BenchError(f"the INL of the bench's weights differs from the model's on the same currents by "
                             f"{model_inl:.4f} LSB, over {MODEL_AGREE} LSB")
        left = residues(measured)
        missing = gaps(left, spec.g)

        codes = direct_codes(weights, bits)
        patterns, _ = model.precorrect(weights, codes, bits)
        summed = measured.idle + model.corrected_levels(weights, currents, bits)[codes]
        direct = [block.outputs(pattern, loaded=True)[0] for pattern in patterns]
        bent = bending(codes, summed, direct)
        session.log = None

    # A broken design can measure weights too small for the bits; they are written all the same, because the
    # figures below show what they do, and witradix correct names the fault when it reads them.
    path = folder / "weights.json"
    path.write_text(dump_weights(bits, weights.tolist(), np.flatnonzero(measured.measurement.saturated).tolist(),
                                 run_name, residues=[round(float(value), 6) for value in left],
                                 currents=[float(value) for value in currents], check=False))
    try:
        read_weights(path)
        refused = ""
    except WeightsError as error:
        refused = f" (witradix correct refuses it: {error})"

    print(f"weights: {' '.join(str(int(value)) for value in weights)}", file=out)
    print(f"residues: {' '.join(f'{value:.3f}' for value in left)}", file=out)
    for j in missing:
        print(f"gap: source {j} is {left[j]:.2f} units of source 0 above its kept sum, more than the "
              f"{spec.g} that the redundancy allows", file=out)
    print(f"weights file: {path}{refused}", file=out)
    print(f"inl_lsb = {found.inl_lsb:.5f}", file=out)
    print(f"inl_code = {found.inl_code}", file=out)
    print(f"dnl_lsb = {found.dnl_lsb:.5f}", file=out)
    print(f"dnl_code = {found.dnl_code}", file=out)
    within = int(found.inl_lsb <= LIMIT and found.dnl_lsb <= LIMIT)
    print(f"within = {within}", file=out)
    print(f"gaps = {len(missing)}", file=out)
    print(f"model_inl_diff_lsb = {model_inl:.5f}", file=out)
    print(f"direct codes: {' '.join(str(code) for code in codes)}", file=out)
    print(f"direct_lsb = {bent:.5f}", file=out)
    print(f"idle_outp_ua = {measured.idle * 1e6:.6f}", file=out)
    print(f"points = {block.points}", file=out)
    print(f"gmin_stepped_points = {block.stepped}", file=out)
    print(f"seconds_per_point = {block.seconds / block.points:.3f}", file=out)
    if bent > DIRECT_BOUND:
        raise BenchError(f"the direct codes with {spec.load:g} ohm loads bend {bent:.4f} LSB from the summation, "
                         f"over {DIRECT_BOUND} LSB")
    return found, within


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m witradix.bench.linearity",
                                     description="linearity of dac10 after pre-correction with weights measured "
                                                 "by Fig. 4 on the netlist, one ngspice session")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--spec", default=SPEC)
    args = parser.parse_args(argv)
    for name in ("header", "netlist", "out"):
        if not getattr(args, name):
            print(f"linearity: no --{name} and no SIGNOFF_{name.upper() if name != 'out' else 'DIR'}",
                  file=sys.stderr)
            return 2
    for path in (args.header, args.netlist):
        if not Path(path).is_file():
            print(f"linearity: {path} does not exist", file=sys.stderr)
            return 2
    corner = os.environ.get("SIGNOFF_CORNER", "local")
    seed = os.environ.get("SIGNOFF_SEED", "")
    run_name = f"linearity {corner}" + (f" seed {seed}" if seed else "")
    try:
        spec = read_spec(args.spec)
        run(args.header, args.netlist, args.out, spec, run_name)
    except (BenchError, SpiceError, SpecError, model.ModelError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
