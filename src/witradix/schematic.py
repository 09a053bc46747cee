import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

SCHEMATIC_DIR = Path(__file__).resolve().parents[2] / "xschem"
TIMEOUT = 60                # guard against a hung xschem; a netlist takes well under a second

# Several runs can start at once, so the undo buffer is kept in memory instead of a shared file
# under ~/.xschem. The top level becomes a .subckt with the PDK symbols' lvs_format lines.
SETTINGS = "set top_is_subckt 1; set lvs_netlist 1; set undo_type memory"


class SchematicError(RuntimeError):
    pass


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SchematicError("PDK_ROOT is not set, so the sky130A xschemrc can't be found")
    path = Path(root) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    if not path.is_file():
        raise SchematicError(f"no xschemrc at {path}")
    return path


def fill(text, values, source="schematic"):
    """The schematic text with properties of named instances set: values maps an instance name to
    {property: value}. Every instance and property must be there already, so that a template that drifts
    from the code fails here rather than netlisting its own defaults."""
    for instance, properties in values.items():
        found = re.search(rf"\{{name={re.escape(instance)}\n(.*?)\n\}}", text, re.DOTALL)
        if found is None:
            raise SchematicError(f"{source} has no instance {instance}")
        body = found.group(1)
        for key, value in properties.items():
            body, count = re.subn(rf"^{re.escape(key)}=\S*$", f"{key}={value}", body, flags=re.MULTILINE)
            if count != 1:
                raise SchematicError(f"{source}: instance {instance} has {count} lines of {key}, not one")
        text = text[:found.start(1)] + body + text[found.end(1):]
    return text


def netlist(cell: str, out_dir: Path, schematic_dir: Path | None = None) -> Path:
    source = Path(schematic_dir or SCHEMATIC_DIR) / f"{cell}.sch"
    if not source.is_file():
        raise SchematicError(f"no schematic for {cell}: {source} is missing")
    program = shutil.which("xschem")
    if program is None:
        raise SchematicError("xschem is not on PATH")

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{cell}.spice"
    target.unlink(missing_ok=True)

    # make ~/.xschem first, because CI starts with an empty HOME
    home = Path(os.environ.get("HOME") or tempfile.gettempdir())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home))

    # the schematic's own folder holds the symbols of the cells that it places
    settings = f'{SETTINGS}; append XSCHEM_LIBRARY_PATH ":{source.parent.resolve()}"'
    command = [program, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile()), "--tcl", settings,
               "-o", str(out_dir), "-N", target.name, str(source)]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT,
                             env=environment, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise SchematicError(f"xschem took over {TIMEOUT} s on {source}") from error
    if run.returncode != 0:
        raise SchematicError(f"xschem failed on {source} (exit {run.returncode}):\n{run.stderr.strip()}")

    if not target.is_file():
        raise SchematicError(f"xschem wrote no netlist for {cell}:\n{run.stderr.strip()}")
    try:
        check(target, cell, run.stderr)
    except SchematicError:
        target.unlink(missing_ok=True)
        raise
    return target


def check(path, cell, log=""):
    """Raise unless the netlist holds the cell's subcircuit with its ports and devices."""
    lines = [line.strip() for line in Path(path).read_text().splitlines()]
    header = re.compile(rf"\.subckt\s+{re.escape(cell)}(\s|$)", re.IGNORECASE)
    starts = [index for index, line in enumerate(lines) if header.match(line)]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not starts or not ends or ends[-1] < starts[0]:
        raise SchematicError(f"{path} holds no .subckt {cell} ... .ends\n{log.strip()}")

    # xschem writes a comment, not an error, for a symbol it can't find
    missing = [line for line in lines if "IS MISSING" in line]
    if missing:
        raise SchematicError(f"{path} refers to symbols that xschem can't find: " + "; ".join(missing))
    if len(lines[starts[0]].split()) < 3:
        raise SchematicError(f"{path}: .subckt {cell} has no ports")
    body = [line for line in lines[starts[0] + 1:ends[-1]] if line and line[0] not in "*+."]
    if not body:
        raise SchematicError(f"{path}: .subckt {cell} holds no devices")
