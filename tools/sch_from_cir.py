#!/usr/bin/env python3
"""Lay out an xschem schematic and symbol from a cell source in cells/NAME.cir.

Devices are placed on a grid and joined by net labels at their pins, with the
reason written beside each device. The .sch and .sym it writes are generated
files: edit the .cir and run `make schematics`.
"""

import re
import sys
from pathlib import Path

# Pin offsets of the kit symbols, read from their .sym files.
KIT = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", [("d", 20, -30), ("g", -20, 0), ("s", 20, 30), ("b", 20, 0)]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", [("d", 20, 30), ("g", -20, 0), ("s", 20, -30), ("b", 20, 0)]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", [("c0", 0, -30), ("c1", 0, 30)]),
    "rppd": ("sg13g2_pr/rppd.sym", [("p", 0, -30), ("m", 0, 30)]),
}
WIRE_CAP = ("devices/capa.sym", [("p", 0, -30), ("m", 0, 30)])

COLUMNS = 6
CELL_COLUMNS, CELL_PITCH_X = 3, 640
PITCH_X, PITCH_Y = 320, 220
SYMBOL_HALF_WIDTH, SYMBOL_PIN_STEP = 140, 20

HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"


class Device:
    def __init__(self, name, nodes, model, params, reason):
        self.name, self.nodes, self.model, self.params, self.reason = name, nodes, model, params, reason


class Cell:
    def __init__(self, name, ports, directions, title):
        self.name, self.ports, self.directions, self.title = name, ports, directions, title
        self.groups = []


def parse(path):
    """Read one .subckt with its devices, group labels and reasons."""
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cell, title, directions = None, "", {}
    label = ""
    for line in lines:
        text = line.strip()
        if not text:
            continue
        if text.lower().startswith(".subckt"):
            words = text.split()
            cell = Cell(words[1], words[2:], directions, title)
            continue
        if text.lower().startswith("*.pininfo"):
            for item in text.split()[1:]:
                port, kind = item.split(":")
                directions[port] = kind.upper()
            continue
        if text.startswith("*"):
            comment = text.lstrip("* ").strip()
            if cell is None:
                title = title or comment
            else:
                label = comment
            continue
        if text.lower().startswith(".ends"):
            break
        if cell is None:
            raise SystemExit(f"{path}: device before .subckt: {text}")
        body, _, reason = text.partition(";")
        words = body.split()
        name = words[0]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        if name[0].upper() == "C":
            device = Device(name, positional[:2], "wire_cap", {"value": positional[2]}, reason.strip())
        elif name[0].upper() == "X":
            device = Device(name, positional[:-1], positional[-1], params, reason.strip())
        else:
            raise SystemExit(f"{path}: only X instances and C wire loads are drawn: {text}")
        if not cell.groups or label:
            cell.groups.append((label, []))
            label = ""
        cell.groups[-1][1].append(device)
    if cell is None:
        raise SystemExit(f"{path}: no .subckt")
    for port in cell.ports:
        directions.setdefault(port, "B" if port in ("vdd", "vss") else "I")
    return cell


def symbol_pins(cell):
    """Pin positions of a cell's own symbol, in port order: inputs and supplies left, outputs right."""
    left = [port for port in cell.ports if cell.directions[port] != "O"]
    right = [port for port in cell.ports if cell.directions[port] == "O"]
    rows = max(len(left), len(right))
    top = -SYMBOL_PIN_STEP * (rows - 1) // 2
    place = {}
    for index, port in enumerate(left):
        place[port] = (-SYMBOL_HALF_WIDTH - 20, top + index * SYMBOL_PIN_STEP)
    for index, port in enumerate(right):
        place[port] = (SYMBOL_HALF_WIDTH + 20, top + index * SYMBOL_PIN_STEP)
    return [(port, *place[port]) for port in cell.ports], top, rows


def write_symbol(cell, folder):
    pins, top, rows = symbol_pins(cell)
    bottom = top + SYMBOL_PIN_STEP * (rows - 1)
    out = [HEADER.rstrip(), "G {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}"]
    out.append(f"B 4 {-SYMBOL_HALF_WIDTH} {top - 20} {SYMBOL_HALF_WIDTH} {bottom + 20} {{}}")
    for port, x, y in pins:
        direction = {"I": "in", "O": "out", "B": "inout"}[cell.directions[port]]
        inner = -SYMBOL_HALF_WIDTH if x < 0 else SYMBOL_HALF_WIDTH
        out.append(f"L 4 {x} {y} {inner} {y} {{}}")
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
        if x < 0:
            out.append(f"T {{{port}}} {inner + 5} {y - 6} 0 0 0.15 0.15 {{}}")
        else:
            out.append(f"T {{{port}}} {inner - 5} {y - 6} 0 1 0.15 0.15 {{}}")
    out.append(f"T {{@symname}} {-SYMBOL_HALF_WIDTH + 5} {top - 40} 0 0 0.2 0.2 {{}}")
    out.append(f"T {{@name}} {-SYMBOL_HALF_WIDTH + 5} {bottom + 25} 0 0 0.2 0.2 {{}}")
    (folder / f"{cell.name}.sym").write_text("\n".join(out) + "\n")


def device_view(device, cells):
    """Symbol file, pin offsets in node order, and the attribute text of one instance."""
    if device.model in KIT:
        symbol, pins = KIT[device.model]
        params = dict(device.params)
        if device.model == "rppd":
            if len(device.nodes) != 3:
                raise SystemExit(f"{device.name}: rppd takes two ends and its body node")
            params = {"w": params["w"], "l": params["l"], "model": "rppd", "body": device.nodes[2], "spiceprefix": "X",
                      "b": params.get("b", "0"), "m": params.get("m", "1")}
            nodes = device.nodes[:2]
        else:
            defaults = {"ng": "1", "m": "1"} if "mos" in device.model else {"m": "1"}
            params = {**defaults, **params, "model": device.model, "spiceprefix": "X"}
            nodes = device.nodes
        if len(nodes) != len(pins):
            raise SystemExit(f"{device.name}: {device.model} takes {len(pins)} nodes")
        attributes = " ".join(f"{key}={value}" for key, value in params.items())
        return symbol, pins, nodes, f"name={device.name[1:] if device.name[0] == 'X' else device.name} {attributes}"
    if device.model == "wire_cap":
        symbol, pins = WIRE_CAP
        return symbol, pins, device.nodes, f"name={device.name} value={device.params['value']} m=1"
    if device.model in cells:
        other = cells[device.model]
        pins = [(port, x, y) for port, x, y in symbol_pins(other)[0]]
        if len(device.nodes) != len(pins):
            raise SystemExit(f"{device.name}: {device.model} takes {len(pins)} nodes, given {len(device.nodes)}")
        return f"{device.model}.sym", pins, device.nodes, f"name={device.name}"
    raise SystemExit(f"{device.name}: unknown device or cell {device.model}")


def write_schematic(cell, cells, folder, source):
    out = [HEADER.rstrip(), "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{cell.name}: {cell.title}}} 0 -260 0 0 0.5 0.5 {{}}")
    out.append(f"T {{Generated by tools/sch_from_cir.py from {source}; edit that file and run make schematics.}} "
               f"0 -210 0 0 0.25 0.25 {{}}")

    # ports
    for index, port in enumerate(cell.ports):
        symbol = {"I": "ipin", "O": "opin", "B": "iopin"}[cell.directions[port]]
        out.append(f"C {{devices/{symbol}.sym}} -300 {index * 30} 0 0 {{name=p{index + 1} lab={port}}}")

    # devices, one row band for each group
    row = 0
    for label, devices in cell.groups:
        if label:
            out.append(f"T {{{label}}} 0 {row * PITCH_Y - 10} 0 0 0.35 0.35 {{}}")
            row_top = row * PITCH_Y + 60
        else:
            row_top = row * PITCH_Y + 40
        for index, device in enumerate(devices):
            x = 80 + (index % COLUMNS) * PITCH_X
            y = row_top + (index // COLUMNS) * PITCH_Y + 40
            if device.model in cells:
                x = 80 + (index % CELL_COLUMNS) * CELL_PITCH_X
                y = row_top + (index // CELL_COLUMNS) * PITCH_Y * 3 + 40
            symbol, pins, nodes, attributes = device_view(device, cells)
            extra = 0
            if device.model in cells:
                extra = (len(symbol_pins(cells[device.model])[0]) * SYMBOL_PIN_STEP) // 2
                x += 170
                y += extra
            out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
            for (pin, dx, dy), node in zip(pins, nodes):
                flip = 1 if dx < 0 else 0
                out.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l_{device.name}_{pin} lab={node}}}")
            if device.reason:
                out.append(f"T {{{device.reason}}} {x - 40} {y + 45 + extra} 0 0 0.18 0.18 {{}}")
        if any(device.model in cells for device in devices):
            tallest = max(len(symbol_pins(cells[device.model])[0]) * SYMBOL_PIN_STEP // PITCH_Y + 1
                          for device in devices if device.model in cells)
            bands = (len(devices) + CELL_COLUMNS - 1) // CELL_COLUMNS * max(3, tallest + 1)
        else:
            bands = (len(devices) + COLUMNS - 1) // COLUMNS
        row += bands + (1 if label else 0)
    (folder / f"{cell.name}.sch").write_text("\n".join(out) + "\n")


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: sch_from_cir.py OUT_FOLDER CELL.cir ...")
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(arg) for arg in argv[2:]]
    cells = {}
    for path in sources:
        cell = parse(path)
        if cell.name != path.stem:
            raise SystemExit(f"{path}: .subckt {cell.name} must be named as its file")
        cells[cell.name] = cell
    for path in sources:
        cell = cells[path.stem]
        write_symbol(cell, folder)
        write_schematic(cell, cells, folder, f"cells/{path.name}")


if __name__ == "__main__":
    main(sys.argv)
