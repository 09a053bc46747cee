import json
import math
from dataclasses import dataclass

from witradix.model import ModelError, check_bits

KEYS = {"bits", "weights", "saturated", "run", "residues", "currents"}


class WeightsError(ValueError):
    pass


@dataclass
class Weights:
    bits: int
    weights: list              # source 0 first
    saturated: list            # sources whose every smaller source was kept
    run: str
    residues: list = None      # I_j less its kept sum, in currents of source 0
    currents: list = None      # A, each source alone on outp


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def parse(text, name="weights"):
    """A weights file, refused when garbled or inconsistent."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise WeightsError(f"{name}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise WeightsError(f"{name}: must hold an object with bits and weights")
    unknown = sorted(set(data) - KEYS)
    if unknown:
        raise WeightsError(f"{name}: unknown key {', '.join(unknown)} (known: {', '.join(sorted(KEYS))})")
    for key in ("bits", "weights"):
        if key not in data:
            raise WeightsError(f"{name}: no {key}")

    bits = data["bits"]
    try:
        check_bits(bits)
    except ModelError as error:
        raise WeightsError(f"{name}: {error}") from None
    weights = data["weights"]
    if not isinstance(weights, list) or not weights:
        raise WeightsError(f"{name}: weights must be a list of numbers, source 0 first")
    for index, weight in enumerate(weights):
        if not _number(weight) or weight < 0:
            raise WeightsError(f"{name}: weight of source {index} must be a number of at least zero, not {weight!r}")
    if sum(weights) <= 0:
        raise WeightsError(f"{name}: every weight is zero")

    # fewer levels than codes: the sources cannot resolve the bits
    smallest = min(weight for weight in weights if weight > 0)
    if sum(weights) < (2 ** bits - 1) * smallest:
        raise WeightsError(f"{name}: {len(weights)} weights summing to {sum(weights):g} cannot give {bits} bits, "
                           f"which need at least {2 ** bits - 1} times the smallest weight above zero ({smallest:g})")

    saturated = data.get("saturated", [])
    if not isinstance(saturated, list) or any(
            not isinstance(index, int) or isinstance(index, bool) or not 0 <= index < len(weights)
            for index in saturated):
        raise WeightsError(f"{name}: saturated must list source numbers from 0 to {len(weights) - 1}")
    run = data.get("run", "")
    if not isinstance(run, str):
        raise WeightsError(f"{name}: run must be text")
    measured = {}
    for key in ("residues", "currents"):
        if key not in data:
            continue
        values = data[key]
        if not isinstance(values, list) or len(values) != len(weights) or not all(_number(value) for value in values):
            raise WeightsError(f"{name}: {key} must list {len(weights)} numbers, source 0 first")
        measured[key] = values
    if "currents" in measured and any(value <= 0 for value in measured["currents"]):
        raise WeightsError(f"{name}: every current must lie above zero")
    return Weights(bits, weights, saturated, run, **measured)


def dump(bits, weights, saturated, run, residues=None, currents=None, check=True):
    """The text of a weights file; with check, parse() must read it back."""
    data = {"bits": bits, "weights": weights, "saturated": saturated, "run": run}
    if residues is not None:
        data["residues"] = residues
    if currents is not None:
        data["currents"] = currents
    text = json.dumps(data, indent=1) + "\n"
    if check:
        parse(text, "the weights to be written")
    return text


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise WeightsError(f"{path}: cannot read ({error})") from None
    return parse(text, str(path))

