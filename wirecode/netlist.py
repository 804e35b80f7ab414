import re
from dataclasses import dataclass
from pathlib import Path

MODELS = {"nfet_01v8": "nmos", "pfet_01v8_hvt": "pmos", "pfet_01v8": "pmos"}
UNITS = {"u": 1e-6, "n": 1e-9}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float     # um
    length: float    # um


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list
    path: Path


def _size(text, path, line_number, key):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([un]?)", text, re.IGNORECASE)
    if not match:
        raise NetlistError(f"{path}:{line_number}: {key}={text} is not a size")
    value = float(match.group(1))
    unit = match.group(2).lower()
    return value * UNITS[unit] * 1e6 if unit else value


def read_cdl(path, name):
    """The named .subckt of a hand-written CDL, with its devices checked."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: CDL not found")
    lines = path.read_text().splitlines()
    subckt = None
    for number, raw in enumerate(lines, 1):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            if words[1] == name:
                subckt = Subckt(name, words[2:], [], path)
            continue
        if subckt is None:
            continue
        if keyword == ".ends":
            if not subckt.devices:
                raise NetlistError(f"{path}: {name} has no devices")
            return subckt
        if keyword.startswith("m"):
            if len(words) < 6:
                raise NetlistError(f"{path}:{number}: {words[0]} needs drain, gate, source, bulk and model")
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            params = {k.lower(): v for k, v in params.items()}
            model = words[5]
            if model not in MODELS:
                raise NetlistError(f"{path}:{number}: {words[0]} uses '{model}', not one of {', '.join(MODELS)}")
            for key in ("w", "l"):
                if key not in params:
                    raise NetlistError(f"{path}:{number}: {words[0]} has no {key.upper()}")
            subckt.devices.append(Device(words[0], *words[1:5], model,
                                         _size(params["w"], path, number, "W"),
                                         _size(params["l"], path, number, "L")))
            continue
        raise NetlistError(f"{path}:{number}: unexpected line '{raw.strip()}'")
    if subckt is None:
        raise NetlistError(f"{path}: no .subckt {name}")
    raise NetlistError(f"{path}: .subckt {name} has no .ends")


def check_ports(subckt, expected):
    if subckt.ports != list(expected):
        raise NetlistError(f"{subckt.path}: ports of {subckt.name} are {' '.join(subckt.ports)}, "
                           f"the catalogue has {' '.join(expected)}")


def write_lclayout_input(subckt, path):
    """The same subcircuit with nmos/pmos models, which lclayout's own LVS knows."""
    lines = [f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    for d in subckt.devices:
        lines.append(f"{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {MODELS[d.model]} "
                     f"W={d.width:g}u L={d.length:g}u")
    lines.append(".ends")
    Path(path).write_text("\n".join(lines) + "\n")
