# Folding an extracted netlist's fingers into multiplied devices

"""Fold the parallel fingers of an extracted netlist into one device each.

Magic writes every finger of a drawn row as its own device. Fingers of one model, width and
length whose drain, gate, source and bulk meet the same nets are one device in parallel, so
each such group becomes one instance with m and mult set to its count, as the schematic
writes it. Drain and source are interchangeable: a finger drawn the other way round is folded
with the rest, its drain and source areas swapped. The group keeps its total drain and source
areas and perimeters, given per finger as their mean. Every other line, the wiring
capacitances among them, is copied as it stands.

    python -m gaintk.sim.fold EXTRACTED.spice FOLDED.spice
"""

import re
import sys
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
AREAS = ("ad", "as", "pd", "ps")


class FoldError(RuntimeError):
    """An extracted netlist that cannot be folded: a missing file or a line that is not understood."""


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise FoldError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def joined_lines(text):
    """Lines with their '+' continuations joined, each with its first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise FoldError(f"line {number}: a continuation with no line before it")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return lines


def fold(text):
    """The folded netlist and the number of devices before and after.

    Fingers are folded within their own subcircuit, and each subcircuit's folded devices are
    written just before its .ends.
    """
    lines, groups, before, after = [], {}, 0, 0
    for number, line in joined_lines(text):
        words = line.split()
        is_fet = (words and words[0].upper().startswith("X")
                  and any(w.startswith("sky130_fd_pr__") and "fet" in w for w in words))
        if not is_fet:
            if words and words[0].lower() == ".ends":
                lines += folded_lines(groups, after)
                after += len(groups)
                groups = {}
            lines.append(line)
            continue
        where = f"line {number}"
        nets = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if len(nets) != 5 or not nets[4].startswith("sky130_fd_pr__"):
            raise FoldError(f"{where}: a transistor needs four nets and a model: {line.strip()}")
        unknown = set(params) - {"w", "l", *AREAS, "m", "mult"}
        if unknown or not {"w", "l"} <= set(params):
            raise FoldError(f"{where}: parameters {', '.join(sorted(unknown)) or 'w and l'} not understood")
        count = 1.0
        for key in ("m", "mult"):
            if key in params:
                count = value(params[key], where)
        d, g, s, b, model = nets
        areas = {k: value(params.get(k, "0"), where) for k in AREAS}
        if d > s:
            d, s = s, d
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        key = (model, value(params["w"], where), value(params["l"], where), d, g, s, b)
        group = groups.setdefault(key, {"count": 0.0, **dict.fromkeys(AREAS, 0.0), "w": params["w"], "l": params["l"]})
        group["count"] += count
        for k in AREAS:
            group[k] += areas[k] * count
        before += 1
    if groups:
        raise FoldError("the netlist's last devices are not closed by .ends")
    return "\n".join(lines) + "\n", before, after


def folded_lines(groups, first):
    """One instance a group, in the order that the groups were first met."""
    lines = []
    for index, (key, group) in enumerate(groups.items(), first):
        model, _, _, d, g, s, b = key
        n = group["count"]
        areas = " ".join(f"{k}={group[k] / n:.6g}" for k in AREAS)
        lines.append(f"XF{index} {d} {g} {s} {b} {model} {areas} w={group['w']} l={group['l']} m={n:g} mult={n:g}")
    return lines


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    source, target = (Path(a) for a in argv)
    try:
        text = source.read_text()
    except OSError as error:
        sys.exit(f"fold: cannot read {source}: {error}")
    try:
        folded, before, after = fold(text)
    except FoldError as error:
        sys.exit(f"fold: {source}: {error}")
    if not before:
        sys.exit(f"fold: {source}: no transistor to fold")
    target.parent.mkdir(parents=True, exist_ok=True)
    staging = target.with_name(f".{target.name}")
    staging.write_text(f"* {target.name}: {source.name} with parallel fingers folded by gaintk.sim.fold, "
                       f"{before} devices into {after}\n" + folded)
    staging.replace(target)
    print(f"folded {before} devices into {after}: {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
