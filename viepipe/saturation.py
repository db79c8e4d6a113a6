"""Saturation margins of the OTA and CMFB of ra from the ra_op bench.

The deck writes ngspice's operating point of every PSP device (show with altshow),
where vds and vdss are taken in the device's own polarity and conducting direction,
so Vds - Vdsat is the margin for NMOS and PMOS alike. We keep the devices of ra's
xota and xcmfb, leave out the switches (gate on a clock phase) and report the
smallest margin. An extracted ra is flat, so each of its devices is placed in the
schematic's hierarchy by the nets on its terminals.
"""

import argparse
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

FILE_NAME = "ra_op.txt"
INSTANCE = "x1"
CELL = "ra"
BLOCKS = ("xota", "xcmfb")
CLOCKS = {"phi1", "phi1b", "phi1e", "phi1eb", "phi2", "phi2b"}
MOS = re.compile(r"(?i)^sg13_(?:lv|hv)_([np])mos$")
PARAMETERS = ("vds", "vdss", "vsat", "ids")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class MeasurementError(Exception):
    """The bench data can't give a saturation margin."""


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def kind(self):
        return MOS.match(self.model)[1]

    @property
    def key(self):
        return self.model, self.gate, frozenset((self.drain, self.source)), self.bulk


@dataclass
class Margin:
    path: str
    kind: str
    vds: float
    vdss: float
    ids: float
    units: int = 1

    @property
    def margin_mv(self):
        return (self.vds - self.vdss) * 1e3


def read_points(path):
    """{device name: {parameter: value}} from a show listing written with altshow.

    ngspice prints question marks for a parameter that a device does not have, such as
    vdss of a resistor, so those are left out.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    devices, current = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) == 1 and words[0].endswith(":"):
            current = devices.setdefault(words[0][:-1].lower(), {})
            continue
        if current is None:
            raise MeasurementError(f"{path}:{number}: a value before any device")
        if words[0] == "model":
            continue
        if len(words) == 2 and re.fullmatch(r"\?+", words[1]):
            continue
        if len(words) != 2 or not NUMBER.match(words[1]):
            raise MeasurementError(f"{path}:{number}: not a parameter and a number: {line.strip()}")
        current[words[0].lower()] = float(words[1])
    if not any(devices.values()):
        raise MeasurementError(f"{path}: no device with an operating point")
    return devices


def operating_point(points, name):
    """The parameters of one device, checked."""
    values = points.get(name)
    if values is None:
        raise MeasurementError(f"no operating point for {name}")
    missing = [key for key in PARAMETERS if key not in values]
    if missing:
        raise MeasurementError(f"{name} has no {', '.join(missing)}")
    if abs(values["vsat"] - (values["vds"] - values["vdss"])) > 1e-5:
        raise MeasurementError(f"{name}: vsat is not vds - vdss")
    return values


def _lines(text):
    """Netlist lines with continuations joined, comments dropped, in lower case. xschem's commented top cell counts."""
    joined = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            line = line[2:]
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def read_subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of every subcircuit; only X lines are kept."""
    cells, current = {}, None
    for line in _lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise MeasurementError(f"a .subckt line without a name: {line}")
            ports = [word for word in words[2:] if "=" not in word]
            current = cells.setdefault(words[1], (ports, []))[1]
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            plain = [word for word in words if "=" not in word]
            if len(plain) < 3:
                raise MeasurementError(f"an instance without nodes: {line}")
            current.append((plain[0], plain[1:-1], plain[-1]))
    return cells


def flatten(cells, top=CELL):
    """Every MOS device under top, its path as x1.xota.xm1 would be without the x1, and nets as signoff flattens them.

    A net inside instance xota is xota_n, so the names match an extracted netlist's labels.
    """
    if top not in cells:
        raise MeasurementError(f"no subcircuit {top}")
    devices = []

    def walk(cell, path, nets, depth):
        if depth > 20:
            raise MeasurementError(f"subcircuit {cell} nests too deep")
        ports, instances = cells[cell]

        def net(name):
            return nets.get(name, "_".join([*path, name]))

        for instance, nodes, model in instances:
            if MOS.match(model):
                if len(nodes) != 4:
                    raise MeasurementError(f"{'.'.join([*path, instance])}: {len(nodes)} terminals, four expected")
                devices.append(Device(".".join([*path, instance]), model, *map(net, nodes)))
            elif model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(nodes):
                    raise MeasurementError(f"{'.'.join([*path, instance])}: {len(nodes)} nodes for the {len(inner_ports)} ports of {model}")
                walk(model, [*path, instance], dict(zip(inner_ports, map(net, nodes))), depth + 1)

    walk(top, [], {name: name for name in cells[top][0]}, 0)
    return devices


def place(run_devices, schematic_devices):
    """{run device path: schematic device}; an extracted device is found by its kind and nets.

    A device whose drain is its source carries no current (a dummy) and is left out.
    """
    by_path = {device.path: device for device in schematic_devices}
    if all(device.path in by_path for device in run_devices):
        return {device.path: by_path[device.path] for device in run_devices}
    by_key = defaultdict(list)
    for device in schematic_devices:
        by_key[device.key].append(device)
    placed = {}
    for device in run_devices:
        if device.drain == device.source:
            continue
        found = by_key.get(device.key, [])
        blocks = {match.path.split(".")[0] for match in found}
        if not found:
            raise MeasurementError(f"{device.path} ({device.kind}mos, d {device.drain} g {device.gate} s {device.source} b {device.bulk}) "
                                   "matches no schematic device")
        if len(blocks) > 1:
            raise MeasurementError(f"{device.path} matches devices of {', '.join(sorted(blocks))}")
        placed[device.path] = found[0]
    return placed


def margins(points, run_devices, schematic_devices, instance=INSTANCE):
    """Margins of the OTA and CMFB devices that are not switches, one a schematic device (its worst unit)."""
    placed = place(run_devices, schematic_devices)
    worst = {}
    for run_path, device in placed.items():
        if device.path.split(".")[0] not in BLOCKS or device.gate in CLOCKS:
            continue
        values = operating_point(points, f"n.{instance}.{run_path}.n{device.model}")
        margin = Margin(device.path, device.kind, values["vds"], values["vdss"], values["ids"])
        if device.path in worst:
            margin.units = worst[device.path].units + 1
            if margin.margin_mv >= worst[device.path].margin_mv:
                worst[device.path].units = margin.units
                continue
        worst[device.path] = margin
    wanted = {device.path for device in schematic_devices if device.path.split(".")[0] in BLOCKS and device.gate not in CLOCKS}
    if not wanted:
        raise MeasurementError(f"the schematic has no device of {' or '.join(BLOCKS)} outside the switches")
    if wanted - set(worst):
        raise MeasurementError(f"the run has no device for {', '.join(sorted(wanted - set(worst)))}")
    return sorted(worst.values(), key=lambda margin: (margin.margin_mv, margin.path))


def run_devices(netlist):
    """The MOS devices of the run's ra, from the cells that the bench ran."""
    return flatten(read_subcircuits(Path(netlist).read_text()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", required=True, help="schematic netlist of ra (its hierarchy)")
    parser.add_argument("--netlist", help="cells of the run (default: $SIGNOFF_NETLIST)")
    parser.add_argument("file", nargs="?", help=f"show listing (default: $SIGNOFF_DIR/{FILE_NAME})")
    args = parser.parse_args(argv)
    path = args.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / FILE_NAME
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST", "")
    try:
        for name in (args.schematic, netlist):
            if not Path(name).is_file():
                raise MeasurementError(f"{name or 'the run netlist'}: no such file")
        found = margins(read_points(path), run_devices(netlist), flatten(read_subcircuits(Path(args.schematic).read_text())))
    except MeasurementError as error:
        print(f"saturation: {error}", file=sys.stderr)
        return 1
    for margin in found:
        units = f", worst of {margin.units} units" if margin.units > 1 else ""
        print(f"# {margin.path} {margin.kind}mos: vds {margin.vds * 1e3:.1f} mV, vdsat {margin.vdss * 1e3:.1f} mV, "
              f"margin {margin.margin_mv:.1f} mV, ids {margin.ids * 1e6:.2f} uA{units}")
    print(f"# smallest margin: {found[0].path} {found[0].margin_mv:.1f} mV")
    print(f"margin_mv = {found[0].margin_mv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
