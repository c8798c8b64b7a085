# Sizing of the first integrator

import math
from dataclasses import dataclass

from gaintk.sizing.gmid import TableError, load_table

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SIZING_CORNER = "ss"

# the integrator
UNIT_PF = 0.5
CS_PF = UNIT_PF
CF_PF = 4 * UNIT_PF
LOAD_PF = 1.0
STEP_V = 0.8
BAND_V = 0.8e-3
SWING_V = 0.5

# The array's shields load each summing node with about 0.1 pF (the array's capacitance report).
SUMMING_PARASITIC_PF = 0.1

# Each bottom plate carries a capacitor to VSS, so that the charge of the switches that open
# and close around it while it floats with its top plate cannot lift it past 1.95 V.
BOTTOM_PF = 0.15

# the clock generator's delay from P2 to the reference switches, with the edge
CLOCK_DELAY_NS = 0.45
CLOCK_OVERHEAD_NS = 0.6

# the sequencer's delays and the clock: PRE falls on the first phase 1 that comes T_BIAS_NS or
# more after the request, and on the extraction at ss the sources' gate line, the lines below it
# and the boosters need about 145 ns to leave their power-down levels
T_BIAS_NS = 160.0
T_RELEASE_NS = 40.0
PERIOD_NS = 50.0

# bias
IBIAS_A = 10e-6
BRANCH_A = 20e-6
BRANCHES = 4

# The common-mode reference's replica carries twice a bias branch's current, its devices scaled
# with it. Its line VCMR precharges the sinks' gates (about 1 pF), and with one branch's current
# it lagged the PMOS sources' gate line by about 40 ns at wake-up, so the sources lifted the
# outputs past the precharge switches by up to 150 mV in mismatch samples.
REPLICA_SCALE = 2

# device choices: gm/ID at the sizing corner, and the VDS and VSB they are sized at
CHOICES = {
    "pair": dict(dev="nfet_01v8_lvt", l=0.5, w=5.0, gm_id=12.0, vds=0.6, vsb=0.2),
    "src": dict(dev="pfet_01v8", l=0.5, w=5.0, gm_id=10.0, vds=0.3, vsb=0.0),
    "pcas": dict(dev="pfet_01v8", l=0.5, w=5.0, gm_id=11.0, vds=0.4, vsb=0.2),
    "ncas": dict(dev="nfet_01v8", l=0.5, w=5.0, gm_id=11.0, vds=0.4, vsb=0.2),
    "sink": dict(dev="nfet_01v8", l=0.5, w=2.0, gm_id=14.0, vds=0.15, vsb=0.0),
}
PAIR_A = 180e-6

# Each PMOS source carries 1.2 times the tail current, so that a fully steered pair never
# empties a folding node and its booster never runs to its rail during the settling step.
SLEW_RATIO = 1.2
CASCODE_A = SLEW_RATIO * 2 * PAIR_A - PAIR_A

# the tail and the bias branches mirror IBIAS: 2 fingers of 1 um carry 10 uA
MIRROR = dict(dev="nfet_01v8", w=1.0, l=0.5)
MIRROR_FINGER_A = IBIAS_A / 2

# boosters: unity-gain frequency at the sizing corner with the cascode's gate as load, the
# share of that load that the booster's own output adds, and the current of each folded branch
# The targets sit below the window that the loop break reads, because this load model leaves
# out the fold's and the mirror's poles; the stability bench gives the margins.
BOOSTER_OUTPUT_LOAD = 0.2
BOOSTERS = {
    "boost_p": dict(pair="nfet_01v8", pair_w=4.0, pair_l=0.5, gm_id=14.0, branch_a=30e-6, mirror_w=2.0,
                    drives="pcas", ugf_hz=105e6),
    "boost_n": dict(pair="pfet_01v8", pair_w=5.0, pair_l=0.5, gm_id=14.0, branch_a=30e-6, mirror_w=2.0,
                    drives="ncas", ugf_hz=70e6),
}
BOOSTER_MIRROR_DENSITY = 2.5e-6     # A/um in the NMOS-side booster's PMOS mirror
SHORTEST_L = 0.15

# the boosters hold the sources and the sinks at these VDS
SOURCE_VDS = 0.2
SINK_VDS = 0.19


class SizingError(ValueError):
    pass


@dataclass
class Point:
    gm: float
    gds: float
    cgg: float
    vgs: float


def operating_point(table, l, width, current, vds, vsb):
    """gm, gds and cgg of a device of the given width carrying current."""
    axis = table.axes["vgs"]
    low, high = float(axis[0]), float(axis[-1])
    density = current / width
    if not table.at("id_w", l, low, vds, vsb) < density < table.at("id_w", l, high, vds, vsb):
        raise SizingError(f"{table.device} at {table.corner} cannot carry {current * 1e6:g} uA "
                          f"in {width:g} um at VDS = {vds:g} V")
    for _ in range(60):
        middle = (low + high) / 2
        if table.at("id_w", l, middle, vds, vsb) < density:
            low = middle
        else:
            high = middle
    vgs = (low + high) / 2
    return Point(gm=table.at("gm_id", l, vgs, vds, vsb) * current,
                 gds=table.at("gds_id", l, vgs, vds, vsb) * current,
                 cgg=table.at("cgg_w", l, vgs, vds, vsb) * width, vgs=vgs)


def settling_ns(gm, slew_a, cin_pf, pair_a):
    """Clock delay, slewing and linear settling of the 0.8 V step into the band."""
    beta = CF_PF / (CF_PF + CS_PF + cin_pf + SUMMING_PARASITIC_PF)
    load = LOAD_PF + CF_PF * (1 - beta)
    tau_ns = load * 1e-12 / (beta * gm) * 1e9

    # the pair leaves slewing once the output error times beta falls inside its input range
    linear_v = min(STEP_V, 2 * pair_a / gm / beta)
    slew_ns = (STEP_V - linear_v) / (2 * slew_a / (load * 1e-12)) * 1e9
    return CLOCK_DELAY_NS + slew_ns + tau_ns * math.log(linear_v / BAND_V), beta, load, tau_ns


def wake_ns(ibias_line_pf, ibias_v, vbp1_line_pf, vbp1_swing_v):
    """Bias lines charged from the rails, then the precharge and the hold released on phase 1 edges.

    IBIAS charges its gate line, then the PMOS branch pulls the sources' gate line down from VDD.
    Each release waits for the next phase 1, and the common mode takes one more period."""
    lines_ns = (ibias_line_pf * 1e-12 * ibias_v / IBIAS_A + vbp1_line_pf * 1e-12 * vbp1_swing_v / BRANCH_A) * 1e9
    precharge = math.ceil(max(T_BIAS_NS, lines_ns) / PERIOD_NS) * PERIOD_NS
    release = precharge + math.ceil(T_RELEASE_NS / PERIOD_NS) * PERIOD_NS
    return release + PERIOD_NS, lines_ns


def dc_gain_db(gm1, gds_pair, gds_src, gm_pcas, gds_pcas, gm_ncas, gds_ncas, gds_sink, boost_up=0.0,
               boost_down=0.0):
    """gm1 times the folded cascode's output resistance, both halves in parallel.

    A booster of gain A multiplies its cascode's gm by 1 + A."""
    up = (gds_pair + gds_src) * gds_pcas / (gm_pcas * (1 + boost_up))
    down = gds_sink * gds_ncas / (gm_ncas * (1 + boost_down))
    return 20 * math.log10(gm1 / (up + down))


def booster_gain(gm_in, gds_in, gds_fold, gm_fold_cas, gds_fold_cas, gm_mirror_cas, gds_mirror_cas, gds_mirror):
    """Folded booster: the input's gm into its cascoded fold in parallel with its cascoded mirror."""
    fold = (gds_in + gds_fold) * gds_fold_cas / gm_fold_cas
    mirror = gds_mirror * gds_mirror_cas / gm_mirror_cas
    return gm_in / (fold + mirror)


def size(luts):
    """Device sizes at the sizing corner and the predicted figures at every corner."""
    tables = {}

    def table(dev, corner):
        if (dev, corner) not in tables:
            tables[dev, corner] = load_table(dev, corner, luts)
        return tables[dev, corner]

    # size the pair and the cascode branch at the slow corner
    sized = {}
    for name, current in (("pair", PAIR_A), ("src", PAIR_A + CASCODE_A), ("pcas", CASCODE_A), ("ncas", CASCODE_A)):
        choice = CHOICES[name]
        result = table(choice["dev"], SIZING_CORNER).size(choice["gm_id"], choice["l"], choice["vds"], current,
                                                          choice["vsb"])
        sized[name] = dict(dev=choice["dev"], w=choice["w"], l=choice["l"], fingers=result.fingers)

    # round the sources to two-finger units, with a bias diode of the same density
    src_fingers = sized["src"]["fingers"] + sized["src"]["fingers"] % 2
    bias_src = max(1, round(BRANCH_A * src_fingers / (PAIR_A + CASCODE_A)))
    src_a = BRANCH_A * src_fingers / bias_src
    cascode_a = src_a - PAIR_A

    # size the sinks for the cascode current, short so that their gates load the CMFB little
    choice = CHOICES["sink"]
    sink = table(choice["dev"], SIZING_CORNER).size(choice["gm_id"], choice["l"], choice["vds"], cascode_a,
                                                    choice["vsb"])
    sink_units = math.ceil(sink.width / choice["w"] / 2)
    sink_replica = max(1, round(BRANCH_A / (cascode_a / (2 * sink_units))))
    # size the boosters for their unity-gain frequency with the cascode's gate as load
    src_finger_a = BRANCH_A / bias_src
    replica_density = BRANCH_A / (CHOICES["pcas"]["w"] * 1)
    sink_density = cascode_a / (choice["w"] * 2 * sink_units)
    boosters = {}
    for name, plan in BOOSTERS.items():
        drives = CHOICES[plan["drives"]]
        cascode = operating_point(table(drives["dev"], SIZING_CORNER), drives["l"],
                                  drives["w"] * sized[plan["drives"]]["fingers"], cascode_a, drives["vds"], drives["vsb"])
        gm = 2 * math.pi * plan["ugf_hz"] * cascode.cgg * (1 + BOOSTER_OUTPUT_LOAD)
        half = gm / plan["gm_id"]
        pair = table(plan["pair"], SIZING_CORNER).size(plan["gm_id"], plan["pair_l"], 0.6, half, 0.6)
        fingers = 4 * math.ceil(pair.fingers / 4)
        cascode_fingers = max(1, math.ceil(plan["branch_a"] / (replica_density * CHOICES["pcas"]["w"]) - 1e-9))
        booster = {"pair_dev": plan["pair"], "pair_w": plan["pair_w"], "pair_l": plan["pair_l"],
                   "pair_fingers": fingers}
        if name == "boost_p":
            booster["tail_fingers"] = max(2, round(2 * half / MIRROR_FINGER_A))
            booster["src_units"] = math.ceil((half + plan["branch_a"]) / (2 * src_finger_a))
            booster["cas_fingers"] = cascode_fingers
            booster["mirror_w"] = plan["mirror_w"]
            booster["mirror_l"] = CHOICES["sink"]["l"]
            booster["mirror_units"] = math.ceil(plan["branch_a"] / (2 * plan["mirror_w"] * sink_density))
            booster["ncas_fingers"] = cascode_fingers
            booster["switch_w"], booster["switch_fingers"] = 2.0, 2
        else:
            booster["tail_fingers"] = max(2, round(2 * half / src_finger_a))
            booster["sink_units"] = math.ceil((half + plan["branch_a"]) / (2 * MIRROR_FINGER_A))
            booster["ncas_fingers"] = cascode_fingers
            booster["mirror_w"] = plan["mirror_w"]
            booster["mirror_l"] = CHOICES["src"]["l"]
            booster["mirror_units"] = math.ceil(plan["branch_a"] / (2 * plan["mirror_w"] * BOOSTER_MIRROR_DENSITY))
            booster["pcas_fingers"] = cascode_fingers
            booster["switch_w"], booster["switch_fingers"] = 4.0, 2
        boosters[name] = booster

    design = {
        "pair": {**sized["pair"], "current_ua": round(PAIR_A * 1e6, 3)},
        "tail": {**MIRROR, "units": round(2 * PAIR_A / IBIAS_A)},
        "src": {"dev": sized["src"]["dev"], "w": sized["src"]["w"], "l": sized["src"]["l"], "units": src_fingers // 2},
        "pcas": sized["pcas"],
        "ncas": sized["ncas"],
        "sink": {"dev": choice["dev"], "w": choice["w"], "l": choice["l"], "units": sink_units},
        "bias": {"ibias_ua": round(IBIAS_A * 1e6), "branch_fingers": round(2 * BRANCH_A / IBIAS_A),
                 "src_fingers": bias_src, "pcas_w": 1.0, "pcas_fingers": 1, "pcas_replica_fingers": 1,
                 "ncas_w": 1.0, "ncas_fingers": 1, "replica_src_fingers": REPLICA_SCALE * bias_src,
                 "ncas_replica_fingers": REPLICA_SCALE, "sink_replica_fingers": REPLICA_SCALE * sink_replica,
                 "decap_w": 5.0, "decap_l": 5.0, "decap_fingers": 4},
        "cmfb": {"dev": "cap_mim_m3_1", "cc_pf": 0.1, "cs_pf": 0.05, "fast_pf": 0.2},
        "switches": {"top_w": 2.5, "top_l": 0.15, "top_wp": 2.5, "top_lp": 0.35, "top_fingers": 16,
                     "pre_w": 2.5, "pre_fingers": 2, "bot_wn": 2.5, "bot_ln": 0.15, "bot_wp": 5.0, "bot_lp": 0.35,
                     "bot_fingers": 4, "fast_w": 0.42},
        "caps": {"unit_pf": UNIT_PF, "bottom_pf": BOTTOM_PF},
        "sequencer": {"t_bias_ns": T_BIAS_NS, "t_release_ns": T_RELEASE_NS},
        **boosters,
    }

    def booster_current(name):
        return 2 * (pair_half[name] + booster_branch[name])

    def booster_point(corner, name, output_vds, short_l):
        """Gain and input gm of one booster, its output stack left output_vds by the cascode's gate."""
        b = design[name]
        half = pair_half[name]
        branch = booster_branch[name]
        pfet, nfet = table("pfet_01v8", corner), table("nfet_01v8", corner)
        pcas_t = table(design["pcas"]["dev"], corner)
        width = b["pair_w"] * b["pair_fingers"]
        if name == "boost_p":
            pair = operating_point(nfet, b["pair_l"], width, half, 0.6, 0.6)
            fold = operating_point(pfet, design["src"]["l"], design["src"]["w"] * 2 * b["src_units"], half + branch,
                                   0.3, 0.0)
            fold_cas = operating_point(pcas_t, short_l or design["pcas"]["l"], design["pcas"]["w"] * b["cas_fingers"],
                                       branch, 0.5, 0.3)
            mirror_cas = operating_point(nfet, short_l or design["ncas"]["l"], design["ncas"]["w"] * b["ncas_fingers"],
                                         branch, output_vds, 0.2)
            mirror = operating_point(nfet, b["mirror_l"], b["mirror_w"] * 2 * b["mirror_units"], branch, 0.2, 0.0)
        else:
            pair = operating_point(pfet, b["pair_l"], width, half, 0.6, 0.6)
            fold = operating_point(nfet, MIRROR["l"], MIRROR["w"] * 2 * b["sink_units"], half + branch, 0.2, 0.0)
            fold_cas = operating_point(nfet, short_l or design["ncas"]["l"], design["ncas"]["w"] * b["ncas_fingers"],
                                       branch, 0.5, 0.2)
            mirror_cas = operating_point(pcas_t, short_l or design["pcas"]["l"], design["pcas"]["w"] * b["pcas_fingers"],
                                         branch, output_vds, 0.3)
            mirror = operating_point(pfet, b["mirror_l"], b["mirror_w"] * 2 * b["mirror_units"], branch, 0.25, 0.0)
        gain = booster_gain(pair.gm, pair.gds, fold.gds, fold_cas.gm, fold_cas.gds, mirror_cas.gm, mirror_cas.gds,
                            mirror.gds)
        return gain, pair.gm

    # the boosters' currents as drawn: the tail's share and what the fold leaves for the branch
    pair_half = {"boost_p": boosters["boost_p"]["tail_fingers"] * MIRROR_FINGER_A / 2,
                 "boost_n": boosters["boost_n"]["tail_fingers"] * src_finger_a / 2}
    booster_branch = {
        "boost_p": 2 * boosters["boost_p"]["src_units"] * src_finger_a - pair_half["boost_p"],
        "boost_n": 2 * boosters["boost_n"]["sink_units"] * MIRROR_FINGER_A - pair_half["boost_n"],
    }

    # predict every corner with the pair at W and at W/2
    predictions = {}
    for corner in CORNERS:
        vdd = table("nfet_01v8_lvt", corner).metadata["vdd"]
        pair_t, pfet, nfet = table("nfet_01v8_lvt", corner), table("pfet_01v8", corner), table("nfet_01v8", corner)
        width = design["pair"]["w"] * design["pair"]["fingers"]
        pair = operating_point(pair_t, design["pair"]["l"], width, PAIR_A, 0.6, 0.2)
        half = operating_point(pair_t, design["pair"]["l"], width / 2, PAIR_A, 0.6, 0.2)
        src_w = design["src"]["w"] * src_fingers
        pcas_w = design["pcas"]["w"] * design["pcas"]["fingers"]
        ncas_w = design["ncas"]["w"] * design["ncas"]["fingers"]
        sink_w = design["sink"]["w"] * 2 * design["sink"]["units"]
        figures, boost = {}, {}
        src = operating_point(pfet, design["src"]["l"], src_w, src_a, SOURCE_VDS, 0.0)
        sink = operating_point(nfet, design["sink"]["l"], sink_w, cascode_a, SINK_VDS, 0.0)
        for label, swing in (("mid", 0.0), ("edge", SWING_V)):
            top = vdd / 2 + swing
            bottom = vdd / 2 - swing
            for short in ("", "_short_main", "_short_all"):
                main_l = SHORTEST_L if short else None
                booster_l = SHORTEST_L if short == "_short_all" else None
                pcas = operating_point(table(design["pcas"]["dev"], corner), main_l or design["pcas"]["l"], pcas_w,
                                       cascode_a, max(0.05, vdd - SOURCE_VDS - top), SOURCE_VDS)
                ncas = operating_point(nfet, main_l or design["ncas"]["l"], ncas_w, cascode_a,
                                       max(0.05, bottom - SINK_VDS), SINK_VDS)

                # the boosters' outputs sit where their cascodes' gates must be
                gate_p = vdd - SOURCE_VDS - pcas.vgs
                gate_n = SINK_VDS + ncas.vgs
                up = booster_point(corner, "boost_p", max(0.05, gate_p - 0.2), booster_l)
                down = booster_point(corner, "boost_n", max(0.05, vdd - 0.25 - gate_n), booster_l)
                figures[label + short] = dc_gain_db(pair.gm, pair.gds, src.gds, pcas.gm, pcas.gds, ncas.gm, ncas.gds,
                                                    sink.gds, up[0], down[0])
                if not short:
                    boost[label] = (up, down, pcas.cgg, ncas.cgg)
        settle, beta, load, tau = settling_ns(pair.gm, min(PAIR_A, cascode_a), pair.cgg * 1e12, PAIR_A)

        # the tail and the two bias branches hang on the IBIAS line, the sources and their bias on VBP1
        tail_w = MIRROR["w"] * (2 * design["tail"]["units"] + 2 + 2 * design["bias"]["branch_fingers"])
        tail = operating_point(nfet, MIRROR["l"], tail_w, 2 * PAIR_A, 0.2, 0.0)
        src_line_w = design["src"]["w"] * (2 * src_fingers + 3 * bias_src)
        source = operating_point(pfet, design["src"]["l"], src_line_w, 2 * src_a, 0.3, 0.0)
        wake, lines = wake_ns(tail.cgg * 1e12, tail.vgs, source.cgg * 1e12, source.vgs)
        settle_half = settling_ns(half.gm, min(PAIR_A, cascode_a), half.cgg * 1e12, PAIR_A)[0]
        idd = 2 * src_a + IBIAS_A + (BRANCHES - 1 + REPLICA_SCALE) * BRANCH_A + 2 * booster_current("boost_p") + 2 * booster_current("boost_n")
        (bp_mid, bn_mid, pcas_cgg, ncas_cgg), (bp_edge, bn_edge, _, _) = boost["mid"], boost["edge"]
        load_p = pcas_cgg * (1 + BOOSTER_OUTPUT_LOAD)
        load_n = ncas_cgg * (1 + BOOSTER_OUTPUT_LOAD)
        predictions[corner] = {
            "gm_ms": round(pair.gm * 1e3, 4),
            "gm_half_pair_ms": round(half.gm * 1e3, 4),
            "feedback_factor": round(beta, 4),
            "load_pf": round(load, 4),
            "gbw_mhz": round(beta * pair.gm / (2 * math.pi * load * 1e-12) / 1e6, 2),
            "dc_gain_mid_db": round(figures["mid"], 2),
            "dc_gain_edge_db": round(figures["edge"], 2),
            "dc_gain_short_main_db": round(min(figures["mid_short_main"], figures["edge_short_main"]), 2),
            "dc_gain_short_all_db": round(min(figures["mid_short_all"], figures["edge_short_all"]), 2),
            "boost_p_gain_mid_db": round(20 * math.log10(bp_mid[0]), 2),
            "boost_p_gain_edge_db": round(20 * math.log10(bp_edge[0]), 2),
            "boost_p_ugf_mhz": round(bp_mid[1] / (2 * math.pi * load_p) / 1e6, 1),
            "boost_n_gain_mid_db": round(20 * math.log10(bn_mid[0]), 2),
            "boost_n_gain_edge_db": round(20 * math.log10(bn_edge[0]), 2),
            "boost_n_ugf_mhz": round(bn_mid[1] / (2 * math.pi * load_n) / 1e6, 1),
            "idd_ma": round(idd * 1e3, 4),
            "settle_ns": round(settle, 3),
            "settle_half_pair_ns": round(settle_half, 3),
            "bias_lines_ns": round(lines, 1),
            "wake_ns": round(wake, 1),
        }
    design["prediction"] = predictions
    return design


def to_toml(design, command):
    """The design point as TOML, marked as generated."""
    lines = [f"# generated by `{command}` (gaintk/sizing/integ1.py); change the sizing, not this file"]

    def value(v):
        if isinstance(v, str):
            return f'"{v}"'
        return repr(v)

    for section, fields in design.items():
        if section == "prediction":
            continue
        lines += ["", f"[{section}]"] + [f"{k} = {value(v)}" for k, v in fields.items()]
    for corner, fields in design["prediction"].items():
        lines += ["", f"[prediction.{corner}]"] + [f"{k} = {value(v)}" for k, v in fields.items()]
    return "\n".join(lines) + "\n"


def phase_ns(fs):
    return 0.5e9 / fs - CLOCK_OVERHEAD_NS


__all__ = ["size", "settling_ns", "dc_gain_db", "phase_ns", "to_toml", "SizingError", "TableError"]
