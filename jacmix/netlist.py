"""Flat list of the MOS devices of a SPICE deck, with node names as ngspice gives them."""

import re
from dataclasses import dataclass
from pathlib import Path

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(n|p)mos$")
# the kit's own passive subcircuits, which hold no MOS
KIT_PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "ntap1", "ptap1"}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    size: tuple = ()


def mos_devices(path):
    """Every MOS of the deck at path, flattened through its own subcircuits.

    Nodes inside an instance take ngspice's dotted names (xdut.xcore.gmp);
    .lib files are the kit's and are not read.
    """
    lines = _logical_lines(Path(path), set(), deck=True)
    subcircuits, top = _split(lines, path)
    devices = []
    _walk(top, {}, "", subcircuits, devices, 0)
    if not devices:
        raise NetlistError(f"{path}: no MOS device found")
    return devices


def _logical_lines(path, seen, deck=False):
    if path in seen:
        raise NetlistError(f"{path}: included twice")
    seen.add(path)
    try:
        raw = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from error

    lines = []
    in_control = False
    # a deck's first line is its title
    start = 1 if deck else 0
    for number, text in enumerate(raw[start:], start + 1):
        text = text.split(";")[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lower = stripped.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] += " " + stripped[1:]
            continue
        if lower.startswith(".include") or lower.startswith(".inc "):
            name = stripped.split(None, 1)[1].strip().strip("'\"")
            lines.extend(_logical_lines((path.parent / name).resolve(), seen))
            continue
        lines.append(stripped)
    return lines


def _split(lines, path):
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: subcircuit {fields[1]} opens inside {current[0]}")
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            current = (fields[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends with no open subcircuit")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            top.append(line)
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current[0]} is never closed")
    return subcircuits, top


def _walk(lines, ports, prefix, subcircuits, devices, depth):
    if depth > 20:
        raise NetlistError("subcircuits nest more than 20 deep")

    def node(name):
        name = name.lower()
        if name == "0" or name in ports:
            return ports.get(name, name)
        return prefix + name

    for line in lines:
        if not line[0] in "xX":
            continue
        fields = [field for field in line.split() if "=" not in field]
        if len(fields) < 2:
            raise NetlistError(f"instance line {line!r} names no subcircuit")
        name = fields[0].lower()
        model = fields[-1].lower()
        nodes = fields[1:-1]
        if model in subcircuits:
            inner_ports, body = subcircuits[model]
            if len(nodes) != len(inner_ports):
                raise NetlistError(f"{prefix}{name}: {len(nodes)} nodes for subcircuit {model} with {len(inner_ports)} ports")
            mapping = {port: node(outer) for port, outer in zip(inner_ports, nodes)}
            _walk(body, mapping, f"{prefix}{name}.", subcircuits, devices, depth + 1)
        elif MOS_MODEL.match(model):
            if len(nodes) != 4:
                raise NetlistError(f"{prefix}{name}: a MOS needs 4 nodes, it has {len(nodes)}")
            size = tuple(sorted(field.lower() for field in line.split() if "=" in field))
            devices.append(Mos(prefix + name, model, *(node(n) for n in nodes), size))
        elif model not in KIT_PASSIVES:
            raise NetlistError(f"{prefix}{name}: subcircuit {model} is neither in the deck nor a kit device")
