import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    pass


# ngspice reports a failed command on stdout and still exits 0
FAILURE = re.compile(r"^\s*(error|fatal)\b|^\s*\S*\s*error:|no such vector|singular matrix|"
                     r"timestep too small|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)


SPICEINIT = "\n".join(["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", ""])


def run(folder, deck, seed=1, name="deck"):
    """Run one deck in batch mode in its own folder and return the log."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    # ngspice draws the kit's AGAUSS while reading the deck, where only .options seed fixes it, not rndseed
    title, _, body = deck.partition("\n")
    (folder / f"{name}.sp").write_text(f"{title}\n.options seed={seed}\n{body}")
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder.resolve()))
    done = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"{folder / name}.sp: ngspice exited {done.returncode} (see {name}.log)")
    check_log(log, folder / f"{name}.log")
    return log


def check_log(log, where):
    found = FAILURE.search(log)
    if found:
        line = log[log.rfind("\n", 0, found.start()) + 1:log.find("\n", found.end())].strip()
        raise SpiceError(f"{where}: ngspice reported a failure: {line}")


def read_table(path, names, rows):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Every block must carry the header scale + names, every row as many numbers, and the file exactly rows
    rows in all; anything else is an error, never a zero.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no such file")
    data = []
    header = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if not _number(fields[0]):
            if fields[1:] != list(names):
                raise SpiceError(f"{path}:{number}: header does not name the expected vectors")
            header = fields
            continue
        if header is None:
            raise SpiceError(f"{path}:{number}: data before a header")
        if len(fields) != len(header):
            raise SpiceError(f"{path}:{number}: {len(fields)} columns where {len(header)} were expected")
        values = [float(field) for field in fields] if all(_number(field) for field in fields) else None
        if values is None or not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{path}:{number}: a field is not a finite number")
        data.append(values)
    if len(data) != rows:
        raise SpiceError(f"{path}: {len(data)} rows where {rows} were expected (truncated run?)")
    return np.array(data, dtype=float)


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_bins(log, instances):
    """Model bin that ngspice chose for each instance, from showmod's 'model  x3:nshort_model.17' lines."""
    found = {}
    for match in re.finditer(r"^\s*model\s+(\w+):\w+\.(\d+)\s*$", log, re.MULTILINE):
        found[match.group(1)] = int(match.group(2))
    missing = [name for name in instances if name not in found]
    if missing:
        raise SpiceError(f"ngspice reported no model bin for {', '.join(missing[:5])}")
    return [found[name] for name in instances]
