import json
import time
from pathlib import Path

from witradix.size import sources as stage
from witradix.size.design import SIZES_FORMAT, SizingError, Tables, extreme, rounded
from witradix.size.spec import read



class Clock:
    def __init__(self, say):
        self.say = say
        self.start = time.monotonic()
        self.stages = []

    def stage(self, name):
        self.current = (name, time.monotonic())
        self.say(f"size: {name} ...")

    def done(self, text=""):
        name, start = self.current
        seconds = time.monotonic() - start
        self.stages.append((name, seconds))
        self.say(f"size: {name} done in {seconds:.1f} s{': ' + text if text else ''}")


def _relative(path, root):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def size(spec_path, out, root=None, say=print):
    from witradix.size.noise import budget
    from witradix.size.stack import size_stack

    clock = Clock(say)
    root = Path(root) if root is not None else Path.cwd()
    # a failed run leaves no earlier sizes behind to be read as its own
    target = Path(out) / "sizes.json"
    target.unlink(missing_ok=True)

    clock.stage("spec and tables")
    spec = read(spec_path, root)
    tables = Tables(spec)
    devices = sorted({spec.device, spec.stack_device, spec.driver_device})
    clock.done(f"{len(spec.points)} points, tables of {', '.join(devices)}")

    clock.stage("unit")

    def screened(found):
        area = "no floor plan" if found.floor is None else f"{found.floor.area:.0f} um2"
        say(f"size:   L = {found.length:g} um: {found.count} sources, {found.units} units, {area}, "
            f"{found.transistors} transistors{'; ' + '; '.join(found.refusals) if found.refusals else ''}")

    width, chosen, candidates = stage.choose_unit(spec, tables, progress=screened)
    clock.done(f"W = {width:g} um, L = {chosen.length:g} um")

    clock.stage("sources")

    def tried(trial, converters):
        worst = stage.worst_yield(trial.yields)
        result = trial.yields[worst]
        verdict = "passes" if trial.passed else "fails"
        say(f"size:   {trial.count} sources, {sum(s.units for s in trial.sources)} units: worst {worst}, "
            f"{result.both} of {result.converters} converters pass, {verdict}")

    final, trials = stage.search(spec, tables, width, chosen.length, spec.unit_drain, progress=tried)
    array = stage.build_array(spec, final, width, chosen.length, spec.unit_drain)
    clock.done(f"{final.count} sources, {array.units()} units in {array.devices()} devices")

    clock.stage("full scale and area")
    full_scale = {item.point.name: stage.full_scale(spec, array.sources, array.reference, item)
                  for item in final.figures}
    stage.check_full_scale(spec, full_scale)
    plan = stage.floor(array)
    low, high = extreme(full_scale, False), extreme(full_scale, True)
    clock.done(f"{full_scale[low] * 1e3:.4f} mA ({low}) to {full_scale[high] * 1e3:.4f} mA ({high}), "
               f"{plan.area:.0f} um2")

    clock.stage("stack")
    stack = size_stack(spec, tables, array)
    held = stage.full_scale_at_drains(spec, tables, array, stack)
    stage.check_full_scale(spec, held)
    transistors = plan.devices + plan.dummies + stack.transistors()
    if transistors > spec.max_transistors:
        raise SizingError(f"{transistors} transistors with the slices and the bias exceed the cap of "
                          f"{spec.max_transistors}")
    low, high = extreme(held, False), extreme(held, True)
    clock.done(f"least margin {stack.least.margin * 1e3:.1f} mV ({stack.least.point}), full scale at the stack's "
               f"drains {held[low] * 1e3:.4f} mA ({low}) to {held[high] * 1e3:.4f} mA ({high})")

    clock.stage("noise")
    noise = budget(spec, tables, array, stack)
    clock.done()

    clock.stage("conventional")
    conventional = stage.conventional(spec, tables)
    ratio = conventional.gate_area / stage.gate_area(array)
    clock.done(f"area ratio {ratio:.2f}")

    sizes = {
        "format": SIZES_FORMAT,
        "summary": [],
        "spec": _relative(spec.path, root),
        "limits": _relative(spec.limits.path, root),
        "tables": _relative(spec.tables, root),
        "unit": _unit(spec, array, chosen, candidates, final),
        "sources": _sources(array),
        "count": _count(spec, trials, final),
        "reference": _reference(spec, array),
        "full_scale": {"at_unit_drain_mA": {name: value * 1e3 for name, value in full_scale.items()},
                       "mA": {name: value * 1e3 for name, value in held.items()},
                       "least": low, "largest": high},
        "area": _area(spec, plan, transistors, array),
        "stack": stack.to_json(),
        "noise": noise.to_json(),
        "conventional": _conventional(conventional, array, ratio),
    }
    sizes["summary"] = summary(spec, array, final, held, plan, transistors, stack, noise, conventional, ratio)
    sizes = rounded(sizes)

    clock.stage("write")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(sizes, indent=1) + "\n")
    clock.done(_relative(target, root))
    say("size: stage times " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in clock.stages))
    return sizes


# SIZES FILE

def _point_table(figures, pick):
    return {item.point.name: pick(item) for item in figures}


def _unit(spec, array, chosen, candidates, final):
    unit = array.unit
    return {
        "device": spec.device,
        "W_um": unit.width,
        "L_um": unit.length,
        "current_A": unit.current,
        "drain_V": array.unit_drain,
        "at": {item.point.name: {"current_A": item.unit_current, "vgs_V": item.cells[1].vgs,
                                 "gm_id": item.cells[1].gm_id, "vdsat_V": item.cells[1].vdsat,
                                 "sigma": item.cells[1].sigma, "noise_A": item.cells[1].noise}
               for item in final.figures},
        "cells": {f"m{m}": {"W_um": m * unit.width,
                            "ratio": _point_table(final.figures, lambda item, m=m: item.cells[m].ratio),
                            "sigma": _point_table(final.figures, lambda item, m=m: item.cells[m].sigma)}
                  for m in sorted(final.figures[0].cells)},
        "candidates": [{"L_um": found.length, "sources": found.count, "units": found.units,
                        "area_um2": None if found.floor is None else found.floor.area,
                        "transistors": found.transistors,
                        "sigma_worst": max(found.sigma.values()),
                        "gm_id_tt27": found.gm_id.get("tt 27 C"),
                        "noise_worst_A": max(found.noise.values()),
                        "vdsat_worst_V": max(found.vdsat.values()),
                        "refused": found.refusals, "chosen": found is chosen}
                       for found in candidates],
    }


def _sources(array):
    return [{"index": source.index, "net": source.net, "m": source.m, "cells": source.cells, "units": source.units,
             "current_A": source.currents} for source in array.sources]


def _count(spec, trials, final):
    return {
        "target": spec.target_yield, "converters": spec.converters, "seed": spec.seed,
        "spread_margin": spec.spread_margin,
        "tried": [{"sources": trial.count, "passed": trial.passed,
                   "yields": {name: {"both": y.both, "inl": y.inl, "dnl": y.dnl, "converters": y.converters,
                                     "stopped": y.stopped} for name, y in trial.yields.items()}}
                  for trial in trials[:-1]],
        "chosen": final.count,
        "yields": {name: {"both": y.both, "inl": y.inl, "dnl": y.dnl, "converters": y.converters}
                   for name, y in final.yields.items()},
        "worst": stage.worst_yield(final.yields),
        "alpha": [source.alpha for source in final.design.sources],
    }


def _reference(spec, array):
    return {"mix": spec.reference_mix, "current_A": spec.reference_current,
            "cells": {f"m{m}": count for m, count in sorted(array.reference.items())},
            "units": array.reference_units(), "mirror": array.units() / array.reference_units()}


def _area(spec, plan, transistors, array):
    return {"columns": {f"m{m}": count for m, count in sorted(plan.columns.items())},
            "width_um": plan.width, "height_um": plan.height, "area_um2": plan.area,
            "limit_um2": spec.limits.array_area, "devices": plan.devices, "dummies": plan.dummies,
            "transistors": transistors, "transistor_cap": spec.max_transistors,
            "gate_area_um2": stage.gate_area(array),
            "column_choices": plan.tried, "refused_by_generator": plan.refused}


def _conventional(conventional, array, ratio):
    return {"sigma_target": conventional.sigma, "unit_current_A": conventional.current,
            "devices_per_unit": conventional.devices, "W_um": conventional.width, "L_um": conventional.length,
            "sigma": conventional.achieved, "worst": conventional.point,
            "gate_area_um2": conventional.gate_area, "dac10_gate_area_um2": stage.gate_area(array),
            "area_ratio": ratio}


def summary(spec, array, final, full_scale, plan, transistors, stack, noise, conventional, ratio):
    unit = array.unit
    tt = next(item for item in final.figures if item.point.name == "tt 27 C")
    worst = stage.worst_yield(final.yields)
    low, high = extreme(full_scale, False), extreme(full_scale, True)
    lines = [
        f"unit: {spec.device} W = {unit.width:g} um, L = {unit.length:g} um at {unit.current * 1e9:.1f} nA, "
        f"gm/ID {tt.cells[1].gm_id:.1f} /V, sigma {tt.cells[1].sigma:.2%} at tt 27 C",
        f"sources: {final.count}, units " + ", ".join(str(source.units) for source in array.sources)
        + f" ({array.units()} units, " + ", ".join(
            f"m = {m} from source {min(s.index for s in array.sources if s.m == m)}"
            for m in sorted({s.m for s in array.sources})) + ")",
        f"yield: {final.yields[worst].both / final.yields[worst].converters:.2%} at the worst point {worst} "
        f"over {spec.converters} converters",
        "reference: " + ", ".join(f"{count} of m = {m}" for m, count in sorted(array.reference.items()))
        + f" ({array.reference_units()} units)",
        f"full scale: {full_scale[low] * 1e3:.4f} mA ({low}) to {full_scale[high] * 1e3:.4f} mA ({high}) with the "
        "drains where the stack holds them",
        f"array: {plan.width:.0f} x {plan.height:.0f} um, {plan.area:.0f} um2, {plan.devices} devices and "
        f"{plan.dummies} dummies, {transistors} transistors with the slices and the bias",
    ]
    lines += stack.lines()
    lines += noise.lines()
    lines.append(f"conventional: unit of {conventional.devices} x W = {conventional.width:g} um, "
                 f"L = {conventional.length:g} um, gate area {conventional.gate_area:.0f} um2, "
                 f"area ratio {ratio:.2f}")
    return lines
