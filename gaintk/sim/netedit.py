# Bench copies of a netlist

from dataclasses import dataclass, field
from pathlib import Path

from gaintk.sim.decks import uncomment
from gaintk.sim.voltages import KIT, TERMINALS, device_kind, tokens

# nets of the other elements
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "w": 2,
               "e": 4, "g": 4, "m": 4, "s": 4, "t": 4, "q": 3, "j": 3, "k": 0}


class NetlistError(ValueError):
    """The netlist cannot be read, or an edit does not fit it."""


@dataclass
class Statement:
    first: int
    last: int
    text: str

    @property
    def word(self):
        return self.text.split()[0].lower()


@dataclass
class Definition:
    name: str
    header: Statement
    body: list = field(default_factory=list)

    @property
    def ports(self):
        return plain_words(self.header.text)[2:]

    def nets(self):
        """Every net that an element of the body touches, in lower case."""
        return {net.lower() for statement in self.body if not statement.word.startswith(".")
                for net in nodes(statement)}


def plain_words(text):
    """Words of a line without its parameters, which begin at the first name=value or params:."""
    words = tokens(text)
    for i, word in enumerate(words):
        if "=" in word or word.lower() == "params:":
            return words[:i]
    return words


def nodes(statement):
    """The nets of an element line."""
    words = plain_words(statement.text)
    kind = statement.word[0]
    if kind == "x":
        return words[1:-1]
    count = NODE_COUNTS.get(kind)
    return words[1:] if count is None else words[1:1 + count]


def statements(lines):
    """Logical lines with the physical lines that they span, comments left out and continuations joined."""
    found = []
    for index, raw in enumerate(lines):
        code = uncomment(raw).strip()
        if not code:
            continue
        if code.startswith("+"):
            if not found:
                raise NetlistError(f"line {index + 1}: a continuation with no line above it")
            found[-1].text += " " + code[1:].strip()
            found[-1].last = index
            continue
        found.append(Statement(index, index, code))
    return found


def definitions(found):
    """Every subcircuit, with the statements directly inside it."""
    cells, stack = [], []
    for statement in found:
        if statement.word == ".subckt":
            words = plain_words(statement.text)
            if len(words) < 2:
                raise NetlistError(f"line {statement.first + 1}: .subckt without a name")
            cell = Definition(words[1], statement)
            if stack:
                stack[-1].body.append(statement)
            cells.append(cell)
            stack.append(cell)
        elif statement.word == ".ends":
            if not stack:
                raise NetlistError(f"line {statement.first + 1}: .ends outside a subcircuit")
            stack.pop()
        elif stack:
            stack[-1].body.append(statement)
    if stack:
        raise NetlistError(f"{stack[-1].name} has no .ends")
    return cells


def find(cells, name):
    matches = [cell for cell in cells if cell.name.lower() == name.lower()]
    if not matches:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    if len(matches) > 1:
        raise NetlistError(f"the netlist defines {name} {len(matches)} times")
    return matches[0]


def replace(lines, statement, text):
    return lines[:statement.first] + [text] + lines[statement.last + 1:]


def joined(lines, text):
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def ports(text, cell):
    """The ports of a subcircuit, as the netlist spells them."""
    return find(definitions(statements(text.splitlines())), cell).ports


def expose(text, cell, nets):
    """The netlist with inner nets of one subcircuit appended to its ports."""
    lines = text.splitlines()
    definition = find(definitions(statements(lines)), cell)
    present = {port.lower() for port in definition.ports}
    inner = definition.nets()

    # check every net before the edit
    lowered = [net.lower() for net in nets]
    for net in nets:
        if lowered.count(net.lower()) > 1:
            raise NetlistError(f"{net} is named twice")
        if net.lower() in present:
            raise NetlistError(f"{net} is a port of {definition.name} already")
        if net.lower() not in inner:
            raise NetlistError(f"{definition.name} has no net {net}")

    # put the nets after the ports and ahead of any parameters
    words = tokens(definition.header.text)
    count = len(plain_words(definition.header.text))
    header = " ".join(words[:count] + list(nets) + words[count:])
    return joined(replace(lines, definition.header, header), text)


def split(text, cell, instance, terminal, net):
    """The netlist with one terminal of one instance in a subcircuit moved onto a new net of its own."""
    lines = text.splitlines()
    cells = definitions(statements(lines))
    definition = find(cells, cell)

    # find the instance
    matches = [statement for statement in definition.body if statement.text.split()[0].lower() == instance.lower()]
    if not matches:
        raise NetlistError(f"{definition.name} has no instance {instance}")
    if len(matches) > 1:
        raise NetlistError(f"{definition.name} holds {len(matches)} instances named {instance}")
    statement = matches[0]
    if statement.word[0] != "x":
        raise NetlistError(f"{instance} is not a subcircuit instance: {statement.text}")

    # name its terminals from its subcircuit or the kit's device
    words = tokens(statement.text)
    count = len(plain_words(statement.text))
    model = words[count - 1]
    pins = terminals(cells, model)
    if len(pins) != count - 2:
        raise NetlistError(f"{instance} has {count - 2} nets and {model} {len(pins)} terminals")
    lowered = [pin.lower() for pin in pins]
    if terminal.lower() not in lowered:
        raise NetlistError(f"{model} has no terminal {terminal} (terminals: {' '.join(pins)})")
    if net.lower() in definition.nets() | {port.lower() for port in definition.ports}:
        raise NetlistError(f"{net} is a net of {definition.name} already")

    words[1 + lowered.index(terminal.lower())] = net
    return joined(replace(lines, statement, " ".join(words)), text)


def terminals(cells, model):
    if model.lower().startswith(KIT):
        kind = device_kind(model.lower())
        if kind is None:
            raise NetlistError(f"the terminals of {model} are not known")
        return list(TERMINALS[kind])
    return find(cells, model).ports


def read(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read: {error}") from None


def copy(source, destination, cell, nets):
    """Write a copy of a netlist in which the named inner nets of one subcircuit are ports."""
    text = expose(read(source), cell, nets)
    Path(destination).write_text(text)
    return text
