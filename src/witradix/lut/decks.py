from dataclasses import dataclass

import numpy as np

QUANTITIES = ("id", "gm", "gds", "cgg", "vth", "vdsat")


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


@dataclass(frozen=True)
class Axes:
    widths: tuple = (0.42, 0.55, 1.0, 2.0, 3.0, 5.0, 7.0, 14.0, 28.0, 56.0)
    lengths: tuple = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 20.0)
    vgs: tuple = (0.0, 1.8, 0.01)  # start, stop, step
    vds: tuple = (0.1, 0.2, 0.3, 0.5, 0.9, 1.8)
    noise_vgs: tuple = (0.2, 1.8, 0.05)
    frequency: float = 1e6
    mismatch_widths: tuple = (7.0, 28.0, 56.0)
    mismatch_lengths: tuple = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 20.0)
    mismatch_count: int = 200
    mismatch_vgs: tuple = (0.2, 1.2, 0.01)
    mismatch_vds: float = 0.5
    mismatch_lengths_per_run: int = 2
    ratio_unit: float = 7.0
    ratio_cells: tuple = (4, 8)
    ratio_lengths: tuple = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 20.0)
    ratio_currents: tuple = (5e-8, 1e-7, 1.5e-7, 2e-7, 3e-7, 5e-7, 1e-6, 2e-6)  # A
    body_widths: tuple = ()
    body_lengths: tuple = ()
    body_vsb: tuple = (0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8)

    @property
    def vgs_grid(self):
        return grid(*self.vgs)

    @property
    def noise_grid(self):
        return grid(*self.noise_vgs)

    @property
    def mismatch_grid(self):
        return grid(*self.mismatch_vgs)

    def mismatch_groups(self):
        size = self.mismatch_lengths_per_run
        lengths = list(self.mismatch_lengths)
        return [tuple(lengths[start:start + size]) for start in range(0, len(lengths), size)]


def _head(title, kit, corner, temp):
    return [f"* {title}", f'.lib "{kit.library}" {corner}', f".temp {temp:g}"]


def _signed(value, polarity):
    return f"{polarity * value:.6g}"


def _whole(vector, points):
    # ngspice goes on after a dc sweep that stopped short, and its retries on the noise points take minutes
    return [f"if length({vector}) < {points}", "echo lut: dc sweep cut short", "quit 3", "end"]


def probe(device, instance, quantity):
    return f"@m.{instance}.{device.instance}[{quantity}]"


def instance(width_index, length_index):
    return f"x{width_index}_{length_index}"


def geometries(axes, body=False):
    """Width and length index of every sweep instance, by name."""
    widths, lengths = (axes.body_widths, axes.body_lengths) if body else (axes.widths, axes.lengths)
    return {instance(w, l): (w, l) for w in range(len(widths)) for l in range(len(lengths))}


def _devices(device, widths, lengths, bulk, skip, lines):
    """One instance a geometry on the shared gate and drain, appended to lines; returns their names."""
    instances = []
    for width_index, width in enumerate(widths):
        for length_index, length in enumerate(lengths):
            name = instance(width_index, length_index)
            if name in skip:
                continue
            instances.append(name)
            lines.append(f"{name} d g 0 {bulk} {device.subckt} w={width:g} l={length:g}")
    return instances


def sweep(kit, device, corner, temp, axes, skip=()):
    """Every width and length on one gate and one drain: dc sweeps of VGS at each VDS, then .noise."""
    polarity = device.polarity
    lines = _head(f"lut sweep {device.name} {corner} {temp:g} C", kit, corner, temp)
    lines += ["vg g 0 dc 0 ac 1", "vd d 0 dc 0", "hout out 0 vd 1"]
    instances = _devices(device, axes.widths, axes.lengths, "0", skip, lines)
    vectors = [probe(device, name, quantity) for name in instances for quantity in QUANTITIES]
    noises = [f"onoise.m.{name}.{device.instance}" for name in instances]
    start, stop, step = axes.vgs
    frequency = f"{axes.frequency:g}"

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite", "save " + " ".join(vectors)]
    for index, vds in enumerate(axes.vds):
        lines += [f"alter vd dc = {_signed(vds, polarity)}",
                  f"dc vg {_signed(start, polarity)} {_signed(stop, polarity)} {_signed(step, polarity)}"]
        lines += _whole(vectors[0], len(axes.vgs_grid))
        if index == 0:
            lines += [f"showmod m.{name}.{device.instance} : vth0" for name in instances]
        lines += ["wrdata sweep.txt " + " ".join(vectors), "destroy all"]
    # a save list also hides the noise contributions, so it goes first
    lines += ["delete all"]
    for vds in axes.vds:
        lines.append(f"alter vd dc = {_signed(vds, polarity)}")
        for vgs in axes.noise_grid:
            lines += [f"alter vg dc = {_signed(vgs, polarity)}",
                      f"noise v(out) vg dec 1 {frequency} {frequency} 1",
                      "setplot noise1",
                      "wrdata noise.txt " + " ".join(noises),
                      "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), instances, vectors, noises


def body(kit, device, corner, temp, axes, skip=()):
    """The body geometries with their bulk on a source of its own: dc sweeps of VGS at each VSB and VDS."""
    polarity = device.polarity
    lines = _head(f"lut body {device.name} {corner} {temp:g} C", kit, corner, temp)
    lines += ["vg g 0 dc 0", "vd d 0 dc 0", "vb b 0 dc 0"]
    instances = _devices(device, axes.body_widths, axes.body_lengths, "b", skip, lines)
    vectors = [probe(device, name, quantity) for name in instances for quantity in QUANTITIES]
    start, stop, step = axes.vgs

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite", "save " + " ".join(vectors)]
    for vsb_index, vsb in enumerate(axes.body_vsb):
        lines.append(f"alter vb dc = {_signed(-vsb, polarity)}")
        for vds_index, vds in enumerate(axes.vds):
            lines += [f"alter vd dc = {_signed(vds, polarity)}",
                      f"dc vg {_signed(start, polarity)} {_signed(stop, polarity)} {_signed(step, polarity)}"]
            lines += _whole(vectors[0], len(axes.vgs_grid))
            if vsb_index == 0 and vds_index == 0:
                lines += [f"showmod m.{name}.{device.instance} : vth0" for name in instances]
            lines += ["wrdata body.txt " + " ".join(vectors), "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), instances, vectors


def mismatch(kit, device, corner, temp, axes, lengths):
    """count instances of every mismatch width at each length, each with its own drain source."""
    polarity = device.polarity
    lines = _head(f"lut mismatch {device.name} {corner} {temp:g} C", kit, corner, temp)
    lines.append("vg g 0 dc 0")
    sources = []
    for length_index, length in enumerate(lengths):
        for width_index, width in enumerate(axes.mismatch_widths):
            for sample in range(axes.mismatch_count):
                tag = f"{length_index}_{width_index}_{sample}"
                sources.append(f"vd{tag}#branch")
                lines += [f"vd{tag} d{tag} 0 dc {_signed(axes.mismatch_vds, polarity)}",
                          f"x{tag} d{tag} g 0 0 {device.subckt} w={width:g} l={length:g}"]
    start, stop, step = axes.mismatch_vgs
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(sources),
              f"dc vg {_signed(start, polarity)} {_signed(stop, polarity)} {_signed(step, polarity)}",
              *_whole(sources[0], len(axes.mismatch_grid)),
              "wrdata mismatch.txt " + " ".join(sources), ".endc", ".end", ""]
    return "\n".join(lines), sources


def ratio(kit, device, corner, temp, axes):
    """A diode-connected unit fed each reference current sets the gate of cells of m units, whose drains
    follow the gate so that every device sits at the same VDS."""
    polarity = device.polarity
    lines = _head(f"lut ratio {device.name} {corner} {temp:g} C", kit, corner, temp)
    vectors = []
    sources = []
    for index, length in enumerate(axes.ratio_lengths):
        source = f"iref{index}"
        sources.append(source)
        pins = f"0 g{index}" if polarity > 0 else f"g{index} 0"
        lines += [f"{source} {pins} dc {axes.ratio_currents[0]:g}",
                  f"xr{index} g{index} g{index} 0 0 {device.subckt} w={axes.ratio_unit:g} l={length:g}",
                  f"e{index} c{index} 0 g{index} 0 1"]
        vectors += [f"v(g{index})", probe(device, f"xr{index}", "id")]
        for cell in axes.ratio_cells:
            lines.append(f"xm{cell}_{index} c{index} g{index} 0 0 {device.subckt} "
                         f"w={axes.ratio_unit * cell:g} l={length:g}")
            vectors.append(probe(device, f"xm{cell}_{index}", "id"))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    for current in axes.ratio_currents:
        lines += [f"alter {source} dc = {current:g}" for source in sources]
        lines += ["op", "wrdata ratio.txt " + " ".join(vectors), "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), vectors


# the stack's cascodes and switches sit above vss, so nfet_01v8 gets a body sweep; the switch drivers need no
# mismatch or ratio tables, and their sources sit on their bulk
PROFILES = {"nfet_01v8": Axes(body_widths=(7.0, 14.0), body_lengths=(0.15, 0.25, 0.5, 1.0)),
            "pfet_01v8": Axes(widths=(0.42, 0.55, 1.0, 2.0, 3.0, 5.0, 7.0, 14.0, 28.0), mismatch_widths=(),
                              ratio_cells=())}


def axes_for(device):
    return PROFILES.get(device, Axes())
