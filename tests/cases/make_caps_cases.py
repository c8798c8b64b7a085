# Synthetic extracted netlists for the capacitance report

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent / "caps"
SIDE = 15.66
GROUPS = (1, 4, 1, 4)
OWN_AF = 227.5          # wiring between a unit's own plates, aF per unit
SH_AF = 25000.0
GROUND_TOP_AF = 1500.0
GROUND_BOT_AF = 5600.0


def netlist(counts=GROUPS, own=None, couplings=(), swapped=(), extra=(), drop_nets=()):
    """A netlist in the form that the extraction writes: one line per unit, then Cw lines."""
    groups = len(GROUPS)
    ports = " ".join(f"TOP{g} BOT{g}" for g in range(groups)) + " SH"
    lines = ["* synthetic, written by tests/cases/make_caps_cases.py", f".subckt caparray_diff {ports}"]
    device = 0
    for g, count in enumerate(counts):
        for unit in range(count):
            top, bottom = f"TOP{g}", f"BOT{g}"
            if (g, unit) in swapped:
                top, bottom = bottom, top
            lines.append(f"X{device} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 l={SIDE} w={SIDE}")
            device += 1
    for _ in range(18):
        lines.append(f"X{device} SH SH sky130_fd_pr__cap_mim_m3_1 l={SIDE} w={SIDE}")
        device += 1

    caps = []
    for g, count in enumerate(counts):
        wiring = (own or {}).get(g, OWN_AF * count)
        caps += [(f"BOT{g}", f"TOP{g}", wiring), (f"SH", f"TOP{g}", SH_AF * (g + 1)),
                 (f"TOP{g}", "untied_substrate", GROUND_TOP_AF), (f"BOT{g}", "untied_substrate", GROUND_BOT_AF * count)]
    caps += list(couplings)
    caps.append(("SH", "untied_substrate", 275000.0))
    for index, (a, b, attofarads) in enumerate(caps):
        if a in drop_nets or b in drop_nets:
            continue
        lines.append(f"Cw{index} {a} {b} {attofarads * 1e-18:.6g}")
    lines += list(extra)
    lines += ["Rfloat0 untied_substrate 0 1e15", "Rsubstrate untied_substrate 0 1m", ".ends caparray_diff"]
    return "\n".join(lines) + "\n"


def cases():
    found = {"clean": netlist(couplings=[("TOP0", "BOT1", 50.0), ("TOP3", "BOT2", 20.0)])}
    for g in range(len(GROUPS)):
        for name, step in (("more", 1), ("fewer", -1)):
            counts = list(GROUPS)
            counts[g] += step
            found[f"{name}_{g}"] = netlist(counts=counts)
    found["swapped"] = netlist(swapped={(1, 2)})

    # unequal groups and couplings, in both orders
    found["unequal_a"] = netlist(own={1: OWN_AF * 4 + 1000.0, 3: OWN_AF * 4 + 2000.0},
                                 couplings=[("TOP0", "BOT1", 100.0), ("TOP2", "BOT3", 300.0)])
    found["unequal_b"] = netlist(own={1: OWN_AF * 4 + 2000.0, 3: OWN_AF * 4 + 1000.0},
                                 couplings=[("TOP0", "BOT1", 300.0), ("TOP2", "BOT3", 100.0)])

    # inputs that cannot be read
    found["garbled"] = "\x00\x17caparray_diff BOT0 TOP0 %% 12 ??\n.subckt\nX0 TOP0\n"
    found["unparsed"] = netlist(extra=["L1 TOP0 BOT0 1n"])
    found["bad_value"] = netlist(extra=["Cw99 TOP0 SH 1.2.3e-15"])
    found["lacks_top3"] = netlist(counts=(1, 4, 1, 0), drop_nets=("TOP3",)).replace(" TOP3 BOT3", " BOT3")
    return found


def main(folder=HERE):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in cases().items():
        path = folder / f"{name}.spice"
        path.write_text(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    main(*sys.argv[1:])
