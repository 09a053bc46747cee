import math
from dataclasses import dataclass

import numpy as np

CHUNK = 32                     # converters a block


class ModelError(ValueError):
    pass


# MEASUREMENT

@dataclass
class Measurement:
    weights: np.ndarray        # (..., sources), omega_0 = 1
    selected: np.ndarray       # (..., sources, sources), selected[..., j, i] is S_ij
    saturated: np.ndarray      # (..., sources), every smaller source was kept


def measure(compare, count, shape=()):
    """Weights by the algorithm of Fig. 4, from source 1 up, each from i = j-1 down to 0.

    compare(j, trial) gets a boolean trial set of shape shape + (count,) and returns, with shape shape, whether
    the trial set's current exceeds that of source j. Source i is kept when it does not."""
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise ModelError(f"the number of sources must be a whole number of at least 1, not {count!r}")
    shape = tuple(shape)
    weights = np.zeros(shape + (count,), dtype=np.int64)
    weights[..., 0] = 1
    selected = np.zeros(shape + (count, count), dtype=bool)

    for j in range(1, count):
        trial = np.zeros(shape + (count,), dtype=bool)
        for i in range(j - 1, -1, -1):
            trial[..., i] = True
            exceeds = np.asarray(compare(j, trial.copy()))
            if exceeds.shape != shape or exceeds.dtype != bool:
                raise ModelError(f"the comparator returned {exceeds.dtype} of shape {exceeds.shape}, "
                                 f"not bool of shape {shape}")
            trial[..., i] = ~exceeds
        selected[..., j, :] = trial
        weights[..., j] = (trial * weights).sum(axis=-1)

    saturated = np.zeros(shape + (count,), dtype=bool)
    for j in range(1, count):
        saturated[..., j] = selected[..., j, :j].all(axis=-1)
    return Measurement(weights=weights, selected=selected, saturated=saturated)


def ideal_comparator(currents):
    """Comparator for measure() on known source currents (..., sources)."""
    currents = np.asarray(currents, dtype=float)

    def compare(j, trial):
        return (trial * currents).sum(axis=-1) > currents[..., j]

    return compare


# PRE-CORRECTION

def _check_weights(weights):
    """Weights as int64 or float64. A measured weight can be zero when a source lies below source 0."""
    weights = np.asarray(weights)
    if weights.ndim < 1 or weights.shape[-1] < 1:
        raise ModelError("no weight given")
    if weights.dtype.kind not in "iuf":
        raise ModelError(f"weights must be numbers, not {weights.dtype}")
    if not np.all(np.isfinite(weights)) or np.any(weights < 0) or np.any(weights.sum(axis=-1) <= 0):
        raise ModelError("every weight must be a number of at least zero, and their sum above zero")
    return weights.astype(np.float64 if weights.dtype.kind == "f" else np.int64)


def check_bits(bits):
    if not isinstance(bits, int) or isinstance(bits, bool) or not 1 <= bits <= 24:
        raise ModelError(f"bits must be a whole number from 1 to 24, not {bits!r}")


def check_codes(codes, bits):
    check_bits(bits)
    codes = np.asarray(codes)
    if codes.dtype.kind not in "iu":
        raise ModelError("codes must be whole numbers")
    if codes.size and (codes.min() < 0 or codes.max() > 2 ** bits - 1):
        raise ModelError(f"a code lies outside 0 to {2 ** bits - 1}")
    return codes.astype(np.int64)


def _steer(weights, codes, bits):
    """Fig. 6 from the largest source down: the sources sent to outn (..., codes, sources) and the residue times M.

    The residue is kept multiplied by M = 2^bits - 1, so that integer weights stay exact."""
    top = 2 ** bits - 1
    total = weights.sum(axis=-1)[..., None]
    if weights.dtype.kind == "i" and 2 * (top + 1) * int(total.max()) >= 2 ** 63:
        raise ModelError(f"integer weights summing to {int(total.max())} overflow at {bits} bits")
    residue = (2 * codes - top) * total
    steps = top * weights
    outn = np.empty(residue.shape + weights.shape[-1:], dtype=bool)
    for j in range(weights.shape[-1] - 1, -1, -1):
        negative = residue < 0
        outn[..., j] = negative
        residue -= steps[..., j, None]
        residue += 2 * steps[..., j, None] * negative
    return outn, residue


def precorrect(weights, codes, bits):
    """Switch patterns (..., codes, sources), True steering to outp, and the residue in weight units.

    Code c maps to the residue (2c - M) W / M with M = 2^bits - 1 and W the sum of the weights."""
    weights = _check_weights(weights)
    codes = check_codes(codes, bits)
    outn, residue = _steer(weights, codes, bits)
    return ~outn, residue / (2 ** bits - 1)


def corrected_levels(weights, currents, bits):
    """outp current of every code 0 to 2^bits - 1 after pre-correction, shape (..., codes)."""
    weights = _check_weights(weights)
    currents = np.asarray(currents, dtype=float)
    if currents.shape != weights.shape:
        raise ModelError(f"currents of shape {currents.shape} do not match weights of shape {weights.shape}")
    check_bits(bits)
    outn, _ = _steer(weights, np.arange(2 ** bits), bits)
    return currents.sum(axis=-1)[..., None] - np.einsum("...ck,...k->...c", outn, currents)


# LINEARITY

def linearity(levels):
    """Endpoint INL and DNL in LSB of the levels (..., codes), LSB = (last - first) / (codes - 1)."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim < 1 or levels.shape[-1] < 2:
        raise ModelError("linearity needs at least two levels")
    if not np.all(np.isfinite(levels)):
        raise ModelError("a level is not a finite number")
    span = levels[..., -1] - levels[..., 0]
    if np.any(span <= 0):
        raise ModelError("the last level must lie above the first")
    lsb = span[..., None] / (levels.shape[-1] - 1)
    inl = (levels - levels[..., :1]) / lsb - np.arange(levels.shape[-1])
    dnl = np.diff(levels, axis=-1) / lsb - 1.0
    return inl, dnl


@dataclass
class Yield:
    converters: int            # converters simulated
    inl: int                   # of those, max |INL| <= limit
    dnl: int                   # max |DNL| <= limit
    both: int
    stopped: bool = False      # the run stopped once the target could no longer be met

    def fraction(self, count):
        return count / self.converters


def _tally(inl, dnl, limit):
    inl_ok = np.abs(inl).max(axis=-1) <= limit
    dnl_ok = np.abs(dnl).max(axis=-1) <= limit
    return int(inl_ok.sum()), int(dnl_ok.sum()), int((inl_ok & dnl_ok).sum())


def needed(target, converters):
    """Passing converters that a yield target asks for."""
    if not 0 < target <= 1:
        raise ModelError(f"the target yield must lie in (0, 1], not {target!r}")
    return math.ceil(round(target * converters, 9))


def _blocks(block, converters, count, seed):
    """INL and DNL of the converters, CHUNK at a time, each drawn from the one generator of seed."""
    if not isinstance(converters, int) or converters < 1:
        raise ModelError(f"the number of converters must be a whole number of at least 1, not {converters!r}")
    rng = np.random.default_rng(seed)
    done = 0
    while done < converters:
        size = min(CHUNK, converters - done)
        yield block(rng.standard_normal((size, count)))
        done += size


def _run(block, converters, count, seed, target, limit):
    if not isinstance(converters, int) or converters < 1:
        raise ModelError(f"the number of converters must be a whole number of at least 1, not {converters!r}")
    allowed = None if target is None else converters - needed(target, converters)
    done = inl = dnl = both = 0
    for block_inl, block_dnl in _blocks(block, converters, count, seed):
        size = block_inl.shape[0]
        block_inl, block_dnl, block_both = _tally(block_inl, block_dnl, limit)
        done += size
        inl += block_inl
        dnl += block_dnl
        both += block_both
        if allowed is not None and done - both > allowed and done < converters:
            return Yield(done, inl, dnl, both, stopped=True)
    return Yield(done, inl, dnl, both)


def _precorrected_block(means, spreads, bits):
    means = np.asarray(means, dtype=float)
    spreads = np.asarray(spreads, dtype=float)
    if means.ndim != 1 or means.shape != spreads.shape or means.size < 1:
        raise ModelError("means and spreads must be lists of the same length")

    def block(normals):
        currents = means + spreads * normals
        weights = measure(ideal_comparator(currents), means.size, shape=normals.shape[:1]).weights
        return linearity(corrected_levels(weights, currents, bits))

    return block, means.size


def precorrected_yield(means, spreads, bits, converters, seed, target=None, limit=0.5):
    """Behavioural Monte Carlo of pre-corrected converters.

    Source j draws a Gaussian current of mean means[j] and standard deviation spreads[j], the weights come from
    Fig. 4 with an ideal comparator and every code from Fig. 6. With a target, the run stops once more
    converters have failed than the target allows."""
    block, count = _precorrected_block(means, spreads, bits)
    return _run(block, converters, count, seed, target, limit)


def precorrected_spread(means, spreads, bits, converters, seed):
    """Largest |INL| and |DNL| of each converter that precorrected_yield draws with the same seed."""
    block, count = _precorrected_block(means, spreads, bits)
    inl, dnl = [], []
    for block_inl, block_dnl in _blocks(block, converters, count, seed):
        inl.append(np.abs(block_inl).max(axis=-1))
        dnl.append(np.abs(block_dnl).max(axis=-1))
    return np.concatenate(inl), np.concatenate(dnl)


def conventional_yield(bits, sigma, converters, seed, limit=0.5):
    """Behavioural Monte Carlo of binary converters, source i of 2^i units each of spread sigma."""
    units = 2.0 ** np.arange(bits)
    pattern = (np.arange(2 ** bits)[:, None] >> np.arange(bits)) & 1

    def block(normals):
        currents = units + sigma * np.sqrt(units) * normals
        return linearity(currents @ pattern.T)

    return _run(block, converters, bits, seed, None, limit)
