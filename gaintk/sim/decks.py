# Bench deck lint

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

FORBIDDEN = [
    re.compile(r"^(reset|alterparam|setseed)\b", re.I),
    re.compile(r"^\.?options?\b.*\bseed\b", re.I),
    re.compile(r"^set\s+rndseed\b", re.I),
]
VOLTAGE = re.compile(r"(?<![\w.@])v(?:m|p|r|i|db)?\(", re.I)
DEVICE = re.compile(r"@([^\s\[\]()=,]+)\s*\[\s*(\w+)\s*\]")
PROBE_CARDS = (".meas", ".measure", ".ic", ".save", ".print", ".plot", ".probe", ".four")
GROUND = "0"
ROOT = Path(__file__).resolve().parents[2]
KIT_LIBRARY = "sky130.lib.spice"
VDD = re.compile(r"(?<![\w.])(vdd\s*=\s*)(\{[^}]*\}|[^\s{}]+)", re.I)


class DeckError(ValueError):
    """A line of the deck cannot be read."""


@dataclass
class Line:
    number: int
    text: str
    control: bool = False


@dataclass
class Probes:
    nets: list = field(default_factory=list)
    devices: list = field(default_factory=list)


def lines(text):
    """Logical lines without comments, continuations joined, each with its first line's number."""
    found = []
    control = False
    for number, raw in enumerate(text.splitlines(), 1):
        code = uncomment(raw)
        if not code.strip():
            continue

        # join a continuation to the line it continues
        if code.lstrip().startswith("+") and found and not control:
            found[-1].text += " " + code.lstrip()[1:].strip()
            continue
        word = code.split()[0].lower()
        if word == ".control":
            control = True
            continue
        if word == ".endc":
            control = False
            continue
        found.append(Line(number, code.strip(), control))
    return found


def uncomment(raw):
    """The line without a * comment line, and without what follows ; or $ and a space."""
    if raw.lstrip().startswith("*"):
        return ""
    code = raw.split(";", 1)[0]
    return re.split(r"\$(?=\s|$)", code, maxsplit=1)[0]


def forbidden(text):
    """Lines that reset the circuit, alter a parameter or set a seed, as (number, line)."""
    return [(line.number, line.text) for line in lines(text)
            if any(pattern.search(line.text) for pattern in FORBIDDEN)]


def probes(text):
    """Nets named by v() in the control block and on probe cards, and every @ device probe."""
    found = Probes()
    for line in lines(text):
        if line.control or line.text.split()[0].lower() in PROBE_CARDS:
            for net in voltage_nets(line):
                if net not in found.nets:
                    found.nets.append(net)
        for device in DEVICE.finditer(line.text):
            probe = f"@{device.group(1).lower()}[{device.group(2).lower()}]"
            if probe not in found.devices:
                found.devices.append(probe)
        if "@" in DEVICE.sub("", line.text):
            raise DeckError(f"line {line.number}: a device probe that cannot be read: {line.text}")
    return found


def voltage_nets(line):
    nets = []
    for match in VOLTAGE.finditer(line.text):
        close = line.text.find(")", match.end())
        if close < 0:
            raise DeckError(f"line {line.number}: v( without its closing parenthesis: {line.text}")
        names = [name.strip().lower() for name in line.text[match.end():close].split(",")]
        if not 1 <= len(names) <= 2 or not all(re.fullmatch(r"[^\s()=]+", name) for name in names):
            raise DeckError(f"line {line.number}: a voltage probe that cannot be read: {line.text}")
        nets += [name for name in names if name != GROUND]
    return nets


def top_level(text):
    """Lines of the deck itself, outside subcircuits and the control block."""
    depth = 0
    for line in lines(text):
        word = line.text.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif not line.control and not depth:
            yield line, word


def dut_nets(text, cell):
    """Nets on the top-level lines that instantiate the cell, in order, each once."""
    nets = []
    for line, word in top_level(text):
        if not word.startswith("x"):
            continue

        # drop parameters, whose = may have spaces around it
        tokens = re.sub(r"\s*=\s*", "=", line.text).split()
        tokens = [token for token in tokens if "=" not in token and token.lower() != "params:"]
        if len(tokens) >= 2 and tokens[-1].lower() == cell.lower():
            nets += [net.lower() for net in tokens[1:-1] if net.lower() not in nets]
    return nets


def source_nets(text):
    """Nets that the bench's own independent voltage sources drive, at the top level."""
    nets = []
    for line, word in top_level(text):
        fields = line.text.split()
        if word.startswith("v") and len(fields) >= 3 and fields[1].lower() != GROUND:
            nets.append(fields[1].lower())
    return nets


def problems(text, cell):
    """Every reason why the deck cannot serve as a bench of the cell."""
    found = [f"line {number}: forbidden in a bench: {line}" for number, line in forbidden(text)]
    probed = probes(text)
    found += [f"device probe {device}" for device in probed.devices]
    pins = dut_nets(text, cell)

    # A net that the bench's own source drives, such as the request REQ, is a stimulus of the
    # bench and stays whatever the layout of the cell.
    stimuli = source_nets(text)
    if not pins:
        found.append(f"no instance of {cell}")
    for net in probed.nets:
        if "." in net:
            found.append(f"inner net {net}")
        elif pins and net not in pins and net not in stimuli:
            found.append(f"net {net} is not on the instance line of {cell}")
    return found


# a bench at a corner

def include_path(argument, folder):
    """An .include argument as a path, with $ROOT the project's root and relative paths taken from folder."""
    name = argument.strip("'\"")
    name = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), name)
    name = os.path.expandvars(name)
    path = Path(name)
    return (path if path.is_absolute() else folder / path).resolve()


def at_corner(text, word, code, where, corner, model_lines, folder, swap=None):
    """The lines that stand for one top-level line of a bench at a corner, with the number of kit
    libraries and of vdd parameters that the line held.

    The kit's .lib becomes the corner's model lines and temperature, the deck's own .temp goes,
    an .include takes an absolute path (or its swap), and .param vdd takes the corner's VDD."""
    if word == ".lib":
        words = code.split()
        if len(words) != 3 or Path(words[1].strip("'\"")).name != KIT_LIBRARY:
            raise DeckError(f"{where}: a library other than the kit's: {code}")
        return list(model_lines) + [f".temp {corner.temp:g}"], 1, 0
    if word == ".temp":
        return [], 0, 0
    if word in (".include", ".inc"):
        words = code.split()
        if len(words) != 2:
            raise DeckError(f"{where}: an .include that cannot be read: {code}")
        path = include_path(words[1], folder)
        path = (swap or {}).get(path, path)
        if not Path(path).is_file():
            raise DeckError(f"{where}: no such file {path}")
        return [f"{words[0]} {path}"], 0, 0
    if word == ".param":
        text, count = VDD.subn(lambda m: f"{m[1]}{corner.vdd:g}", text)
        return [text], 0, count
    return [text], 0, 0
