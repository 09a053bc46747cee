import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(ValueError):
    pass


def within(value, low, high):
    """The simulator's bin rule, low <= value < high, in nanometres so that 0.15 um meets 1.5E-7 m."""
    return round(low * 1000) <= round(value * 1000) < round(high * 1000)


@dataclass(frozen=True)
class Bin:
    number: int
    lmin: float  # um
    lmax: float
    wmin: float
    wmax: float

    def holds(self, width, length):
        return within(width, self.wmin, self.wmax) and within(length, self.lmin, self.lmax)

    @property
    def widths(self):
        return (self.wmin, self.wmax)


@dataclass(frozen=True)
class Device:
    name: str  # nfet_01v8
    subckt: str  # sky130_fd_pr__nfet_01v8
    polarity: int  # +1 nmos, -1 pmos
    model: str  # nshort_model
    bins: tuple
    mismatch_vth: float  # V um, the kit's sw_mm_vth0 coefficient

    @property
    def instance(self):
        return "m" + self.subckt

    def bin(self, width, length):
        found = [item for item in self.bins if item.holds(width, length)]
        if len(found) != 1:
            raise KitError(f"{self.name}: W = {width:g} um, L = {length:g} um lies in {len(found)} model bins")
        return found[0]

    def width_bin(self, width):
        """Lower and upper edge of the width bin that holds width, in um."""
        edges = sorted({item.widths for item in self.bins})
        for low, high in edges:
            if within(width, low, high):
                return (low, high)
        raise KitError(f"{self.name}: W = {width:g} um lies in no width bin of the kit "
                       f"({edges[0][0]:g} to {edges[-1][1]:g} um)")


class Kit:
    def __init__(self, name=None):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.name = name or os.environ.get("PDK") or "sky130A"
        self.root = Path(root) / self.name
        if not self.root.is_dir():
            raise KitError(f"kit {self.name} is not in PDK_ROOT ({root})")
        self.combined = self.root / "libs.tech" / "combined"
        self.library = self.combined / "sky130.lib.spice"
        self.models = self.combined / "continuous" / "models_fet.spice"
        self.globals = self.combined / "continuous" / "models_global.spice"
        for path in (self.library, self.models, self.globals):
            if not path.is_file():
                raise KitError(f"kit {self.name} has no {path.relative_to(self.root)}")
        text = self.library.read_text()
        self.sections = re.findall(r"^\.lib\s+(\S+)", text, re.MULTILINE)
        self._devices = {}

    def check_corner(self, corner):
        if corner not in self.sections:
            raise KitError(f"kit {self.name} has no corner {corner} in {self.library.name} "
                           f"(it has {', '.join(self.sections)})")
        return corner

    def section(self, corner):
        """The lines of one corner of the library with its includes made absolute. ngspice reads every section's
        files for a .lib line, which takes several seconds, so a short deck includes its own corner's files."""
        self.check_corner(corner)
        text = self.library.read_text()
        found = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl", text, re.MULTILINE | re.DOTALL)
        if found is None:
            raise KitError(f"{self.library}: section {corner} has no .endl")
        lines = []
        for line in found.group(1).splitlines():
            include = re.match(r"^\.include\s+\"?([^\"\s]+)\"?", line)
            lines.append(f'.include "{self.combined / include.group(1)}"' if include else line)
        return [line for line in lines if line.strip() and not line.startswith("*")]

    def mismatch_corner(self, corner):
        return self.check_corner(f"{corner}_mm")

    def device(self, name):
        if name not in self._devices:
            self._devices[name] = self._read_device(name)
        return self._devices[name]

    def _read_device(self, name):
        subckt = f"sky130_fd_pr__{name}"
        text = self.models.read_text()
        start = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s", text, re.MULTILINE)
        if start is None:
            raise KitError(f"kit {self.name} has no device {name} ({subckt} is not in {self.models.name})")
        end = re.search(r"^\.ends", text[start.end():], re.MULTILINE)
        if end is None:
            raise KitError(f"{self.models.name}: {subckt} has no .ends")
        body = text[start.end():start.end() + end.start()]

        models = list(re.finditer(r"^\.model\s+(\w+)\.(\d+)\s+([np]mos)", body, re.MULTILINE))
        if not models:
            raise KitError(f"{self.models.name}: {subckt} holds no binned .model")
        bins = []
        for index, match in enumerate(models):
            stop = models[index + 1].start() if index + 1 < len(models) else len(body)
            card = body[match.end():stop]
            values = {}
            for key in ("lmin", "lmax", "wmin", "wmax"):
                found = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", card)
                if found is None:
                    raise KitError(f"{self.models.name}: {match.group(1)}.{match.group(2)} has no {key}")
                values[key] = float(found.group(1)) * 1e6
            bins.append(Bin(int(match.group(2)), **values))
        kinds = {match.group(3) for match in models}
        if len(kinds) != 1:
            raise KitError(f"{self.models.name}: {subckt} mixes nmos and pmos bins")

        coefficient = re.search(rf"sw_mm_vth0_{re.escape(subckt)}\s*=\s*([0-9.eE+-]+)", self.globals.read_text())
        if coefficient is None:
            raise KitError(f"{self.globals.name} has no sw_mm_vth0 for {subckt}")
        return Device(name=name, subckt=subckt, polarity=1 if kinds == {"nmos"} else -1, model=models[0].group(1),
                      bins=tuple(sorted(bins, key=lambda item: item.number)),
                      mismatch_vth=float(coefficient.group(1)))
