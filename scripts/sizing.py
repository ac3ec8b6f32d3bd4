"""Sizes every branch of the LDO from the gm/ID tables in scripts/lut and the current budget."""
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gmid  # noqa: E402

BOLTZMANN = 1.380649e-23
VREF = 1.2
MASTER = 0.8e-6
TAIL_UNITS, LOAD_UNITS, FAST_UNITS = 12, 4, 15
# the pair's loads and cascodes keep the sizes set for ten tail units; the load step added the last two
SIZED_UNITS = 10
RHIGH_SHEET = 1360.0
RHIGH_NARROWING = 0.08e-6
MIM_DENSITY = 1.5e-3
FILTER_CORNER = 440.0
FILTER_CAP = 25e-12
OUTPUT_CAP = 100e-12
MIM_UNIT_MAX = 6.25e-12
VIN_MIN = 2.7
PRECHARGE = 1e-6
BIAS_TAIL = 0.4e-6
NOISE_BUDGET = 50e-9
PASS_CURRENT, PASS_VSG_MAX = 2e-3, 1.25
PASS_LIGHT, PASS_VSG_MIN = 13e-6, 0.37
PASS_WIDTH, PASS_UNITS = 150e-6, 5
# mos_layout draws no finger narrower than this with a drain track
FINGER_MIN = 1e-6
# rhigh segments in series, as the top cell's res_string arrays draw them
SEGMENTS = {"XRf": 30, "XRb": 4, "XRbt": 4, "XRm": 2, "XRx": 2, "XRu": 9, "XRd": 20, "XRh": 4}
PAIR = {"w": 2.84e-6, "l": 5e-6, "units": 4}
VIN_TYPICAL, VIN_MAX = 3.3, 3.6
# VIN-good lockout: divider segments, mirror and comparator
LOCKOUT_SEGMENT = 100e-6
MIRROR = {"w": 4e-6, "l": 2}
COMPARATOR = {"w": 1e-6, "l": 10, "stack": 4}

# switches and inverters at the narrowest drawn finger, the PMOS ones at the NMOS length to share one array
SWITCH = {"w": "1u", "l": "0.45u", "ng": 1}
PARKED = "parks {} at VIN while ENI is low; carries no current when on"
FIXED = [
    ("XMie1", "ENX inverter PMOS, drives only gates", SWITCH),
    ("XMie2", "ENX inverter NMOS, as wide as the PMOS at the narrowest drawn finger", SWITCH),
    ("XMna1", "NAND of EN and UG into ENB, PMOS at the narrowest drawn finger", SWITCH),
    ("XMna2", "NAND of EN and UG into ENB, PMOS at the narrowest drawn finger", SWITCH),
    ("XMna3", "NAND of EN and UG into ENB, NMOS as the PMOS", SWITCH),
    ("XMna4", "NAND of EN and UG into ENB, NMOS as the PMOS", SWITCH),
    ("XMii1", "ENI inverter, as the ENX inverter", SWITCH),
    ("XMii2", "ENI inverter, as the ENX inverter", SWITCH),
    ("XMug1", "UG inverter, as the ENX inverter", SWITCH),
    ("XMug2", "UG inverter, as the ENX inverter", SWITCH),
    ("XMif1", "FAST_SET inverter, as the ENX inverter", SWITCH),
    ("XMif2", "FAST_SET inverter, as the ENX inverter", SWITCH),
    ("XMus", "opens the lockout divider while EN is low, so that the lockout draws nothing then (the specification's "
     "off current)", SWITCH),
    ("XMuh", "shorts R_H while N1 is high, which lowers the falling threshold below the rising one", SWITCH),
    ("XMup", "holds N1 at VIN while EN is low", SWITCH),
    ("XMbe", "bias amplifier tail switch in series with R_BT", SWITCH),
    ("XMbo", "pulls PB to VIN while ENI is low; carries no current when on", SWITCH),
    ("XMbp", PARKED.format("BTE"), SWITCH),
    ("XMbn", PARKED.format("NB1"), SWITCH),
    ("XMvp", PARKED.format("VC"), SWITCH),
    ("XMlo", PARKED.format("O1"), SWITCH),
    ("XMdo", PARKED.format("D2"), SWITCH),
    ("XMpp", PARKED.format("VCP"), SWITCH),
    ("XMv3", "opens the cascode gate diodes under XMv2 while VC is parked at VIN, so that they draw nothing then",
     {"w": "4u", "l": "0.45u", "ng": 1}),
    ("XMno", "pulls NB to VSS while ENB is high; carries no current when on", SWITCH),
    ("XMtf", "fast-set tail switch in series with the fifteen fast-set units", {"w": "4u", "l": "0.45u", "ng": 1}),
    ("XMsu", "start-up, off once X reaches VREF. Its own current into R_B lifts X and cuts its VGS, which throttled "
     "the start at ss, -40 C at 1u/2u; wide and short, so that it pulls PB down faster",
     {"w": "4u", "l": "1u", "ng": 1}),
    ("XMse", "opens the start-up path while ENI is low", SWITCH),
    ("XMoff", "pulls the pass gate to VIN while ENI is low; carries no current when on", SWITCH),
    ("XMvo", "discharges VOUT while ENB is high", SWITCH),
]


def width_for(device, current, gm_id, length_um, corner="tt", temp=27):
    row = gmid.at_gm_id(gmid.load(device, corner, temp), length_um, gm_id)
    return current / row["id_per_w"], row


def gm_id_at(device, current_per_width, length_um, corner="tt", temp=27):
    """gm/ID at a current density, by bisection on the table's falling branch."""
    table = gmid.load(device, corner, temp)
    low, high = 2.0, 30.0
    for _ in range(60):
        middle = (low + high) / 2
        try:
            density = gmid.at_gm_id(table, length_um, middle)["id_per_w"]
        except ValueError:
            high = middle
            continue
        low, high = (middle, high) if density > current_per_width else (low, middle)
    return (low + high) / 2


def curve(device, length_um, corner, temp):
    """The table's points at one length, by |VGS|: (vgs, id_per_w, vdsat)."""
    table = gmid.load(device, corner, temp)
    points = sorted((v, d, s) for v, d, s, l in zip(table["vgs"], table["id_per_w"], table["vdsat"], table["l_um"])
                    if math.isclose(l, length_um))
    if len(points) < 2:
        raise ValueError(f"{table['path']} has no curve at l={length_um}u")
    return points


def at_vgs(device, vgs, length_um, corner="tt", temp=27):
    """Current density and VDSAT at a |VGS|, by log-linear steps between the table's points."""
    points = curve(device, length_um, corner, temp)
    for (v0, d0, s0), (v1, d1, s1) in zip(points, points[1:]):
        if v0 <= vgs <= v1:
            share = (vgs - v0) / (v1 - v0)
            return math.exp(math.log(d0) + (math.log(d1) - math.log(d0)) * share), s0 + (s1 - s0) * share
    raise ValueError(f"|VGS| {vgs} V is outside the table at l={length_um}u")


def vgs_at(device, current_per_width, length_um, corner="tt", temp=27):
    """|VGS| at a current density, the inverse of at_vgs."""
    points = curve(device, length_um, corner, temp)
    for (v0, d0, _), (v1, d1, _) in zip(points, points[1:]):
        if d0 <= current_per_width <= d1:
            return v0 + (v1 - v0) * (math.log(current_per_width) - math.log(d0)) / (math.log(d1) - math.log(d0))
    raise ValueError(f"{current_per_width} A/m is outside the table at l={length_um}u")


def solve(device, length_um, excess, corner="tt", temp=27):
    """|VGS| where excess(vgs, current density) rises through zero, by bisection within the table."""
    points = curve(device, length_um, corner, temp)
    low, high = points[0][0], points[-1][0]
    if not excess(low, at_vgs(device, low, length_um, corner, temp)[0]) < 0 < \
            excess(high, at_vgs(device, high, length_um, corner, temp)[0]):
        raise ValueError(f"no solution within the table at l={length_um}u, |VGS| {low:g} to {high:g} V")
    for _ in range(60):
        middle = (low + high) / 2
        if excess(middle, at_vgs(device, middle, length_um, corner, temp)[0]) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def crossover(cold, hot):
    """First |VGS| where two curves of (vgs, id_per_w) cross, by log-linear steps: the zero-temperature-coefficient
    point of a cold and a hot table."""
    if [point[0] for point in cold] != [point[0] for point in hot]:
        raise ValueError("the two curves are not on the same VGS points")
    gaps = [(vgs, math.log(h / c)) for (vgs, c), (_, h) in zip(cold, hot)]
    for (v0, g0), (v1, g1) in zip(gaps, gaps[1:]):
        if g0 != 0 and g0 * g1 <= 0:
            return v0 + (v1 - v0) * g0 / (g0 - g1)
    raise ValueError("the curves do not cross within the table")


def lockout(corner="tt", temp=27):
    """Divider current at VIN_MAX and the rising and falling thresholds of the VIN-good lockout. The comparator stack
    is taken as one device of its whole length, and its current as the table's at l=10u scaled by length."""
    segment = LOCKOUT_SEGMENT * RHIGH_SHEET / (0.5e-6 - RHIGH_NARROWING)
    upper, lower, hysteresis = (SEGMENTS[name] * segment for name in ("XRu", "XRd", "XRh"))
    total = upper + lower + hysteresis
    scale = COMPARATOR["w"] / COMPARATOR["stack"]

    def divider(vsg, density):
        return density * MIRROR["w"] - (VIN_MAX - vsg) / total

    vsg = solve("pmos", MIRROR["l"], divider, corner, temp)
    figures = {"segment": segment, "upper": upper, "lower": lower, "hysteresis": hysteresis,
               "divider": (VIN_MAX - vsg) / total, "vsg": vsg}
    for edge, below in (("rising", lower), ("falling", lower + hysteresis)):
        vgs = solve("nmos", COMPARATOR["l"], lambda v, density: density * scale - v / below, corner, temp)
        current = vgs / below
        figures[edge] = vgs_at("pmos", current / MIRROR["w"], MIRROR["l"], corner, temp) + current * (upper + below)
        figures[f"{edge}_current"], figures[f"{edge}_vgs"] = current, vgs
    cold, hot = (curve("nmos", COMPARATOR["l"], corner, t) for t in (-40, 125))
    figures["ztc_vgs"] = crossover([(v, d) for v, d, _ in cold], [(v, d) for v, d, _ in hot])
    figures["ztc_current"] = at_vgs("nmos", figures["ztc_vgs"], COMPARATOR["l"], corner, temp)[0] * scale
    return figures


def up(value, step):
    return step * math.ceil(value / step - 1e-9)


def segments(report, prefix, reason, length, step=1e-6):
    """Equal rhigh segments in series, each rounded up to the step."""
    count = SEGMENTS[prefix]
    for index in range(1, count + 1):
        report.size(f"{prefix}{index}", f"{reason}, segment {index} of {count}", w="0.5u", l=um(up(length / count, step)),
                    b=0)


def fingers(width, widest=10e-6, step=10e-9):
    """(total width, ng) with each finger within the kit's widest and on its step, the width kept where it divides."""
    least = math.ceil(width / widest - 1e-9)
    for count in range(least, least + 4):
        finger = width / count
        if abs(finger / step - round(finger / step)) < 1e-6:
            return width, count
    return up(width / least, step) * least, least


def um(value):
    return f"{value * 1e6:.4g}u"


class Report:
    def __init__(self):
        self.lines = []

    def size(self, instance, reason, **params):
        words = " ".join(f"{key}={value}" for key, value in params.items())
        self.lines.append(f"size {instance} {words}  # {reason}")

    def note(self, text):
        self.lines.append(f"# {text}")


def differences(lines, netlist_text):
    """Every mismatch between the printed sizes and the netlist's instances, both ways."""
    found = {}
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            if words[0] in found:
                raise ValueError(f"{words[0]} appears twice in the netlist")
            found[words[0]] = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    faults = []
    printed = set()
    for line in lines:
        if not line.startswith("size "):
            continue
        words = line.split("#")[0].split()
        name, wanted = words[1], dict(word.split("=", 1) for word in words[2:])
        printed.add(name)
        if name not in found:
            faults.append(f"{name} is not in the netlist")
            continue
        for key in sorted(set(wanted) | set(found[name])):
            if found[name].get(key) != wanted.get(key):
                faults.append(f"{name}: {key}={found[name].get(key)} in the netlist, {wanted.get(key)} printed")
    for name in found:
        if name not in printed:
            faults.append(f"{name} is in the netlist but sizing.py does not print it")
    return faults


def main():
    parser = argparse.ArgumentParser(description="size the LDO from the gm/ID tables")
    parser.add_argument("--check", metavar="NETLIST", help="compare the printed sizes with a netlist")
    parser.add_argument("--tables", action="store_true", help="sweep the devices again into scripts/lut first")
    args = parser.parse_args()
    if args.tables:
        gmid.generate(gmid.FOLDER)
    report = Report()
    kt = BOLTZMANN * 300.0

    # master current and bias loop
    segments(report, "XRb", f"R_B = VREF / {MASTER * 1e6:g} uA",
             VREF / MASTER * (0.5e-6 - RHIGH_NARROWING) / RHIGH_SHEET)
    bias = {}
    for device, gm_id, length in (("nmos", 7.0, 10), ("pmos", 7.0, 5)):
        width, row = width_for(device, MASTER, gm_id, length)
        bias[device] = up(width, 0.1e-6)
        report.note(f"{device} bias units: gm/ID {gm_id} at {MASTER * 1e6:g} uA and l={length}u needs "
                    f"w={um(width)}, VGS {row['vgs']:.3f} V")
    for name in ("XMp1", "XMp2", "XMp3"):
        report.size(name, f"PMOS master mirror, gm/ID 7 at {MASTER * 1e6:g} uA", w=um(bias["pmos"]), l="5u", ng=1)
    bias_pair, _ = width_for("nmos", BIAS_TAIL / 2, 12.0, 2)
    for name in ("XMb1", "XMb2"):
        report.size(name, f"bias amplifier pair at {BIAS_TAIL / 2 * 1e6:g} uA: gm/ID 12 needs {um(bias_pair)}, drawn at "
                    "the narrowest finger", w=um(max(up(bias_pair, 0.1e-6), FINGER_MIN)), l="2u", ng=1)
    bias_load, _ = width_for("pmos", BIAS_TAIL / 2, 10.0, 5)
    for name in ("XMb3", "XMb4"):
        report.size(name, f"bias amplifier load, gm/ID 10 at {BIAS_TAIL / 2 * 1e6:g} uA", w=um(up(bias_load, 0.1e-6)),
                    l="5u", ng=1)
    pair_vgs = gmid.at_gm_id(gmid.load("nmos", "tt", 27), 2, 12.0)["vgs"]
    segments(report, "XRbt", f"bias amplifier tail {BIAS_TAIL * 1e6:g} uA from VREF less one VGS ({pair_vgs:.2f} V)",
             (VREF - pair_vgs) / BIAS_TAIL * (0.5e-6 - RHIGH_NARROWING) / RHIGH_SHEET)
    diode, diode_row = width_for("nmos", MASTER, 7.0, 10)
    for name in ("XMv1", "XMv2"):
        report.size(name, f"cascode gate: two diodes at gm/ID 7 and {MASTER * 1e6:g} uA give about "
                    f"{2 * diode_row['vgs']:.2f} V", w=um(up(diode, 0.1e-6)), l="10u", ng=1)
    units = ["XMnb"] + [f"XMt{index}" for index in range(1, TAIL_UNITS + 1)] + \
        [f"XMm{index}" for index in range(1, LOAD_UNITS + 1)]
    for name in units:
        report.size(name, f"NMOS master unit, gm/ID 7 at {MASTER * 1e6:g} uA", w=um(bias["nmos"]), l="10u", ng=1)
    fast, fast_fingers = fingers(up(bias["nmos"] * FAST_UNITS, 0.1e-6))
    report.size("XMf1", f"fast-set tail, {FAST_UNITS} master units in one device", w=um(fast), l="10u",
                ng=fast_fingers)

    # error amplifier
    tail = TAIL_UNITS * MASTER
    side = SIZED_UNITS * MASTER / 2
    pair_width = PAIR["w"] * PAIR["units"]
    pair_gm_id = gm_id_at("nmos", side / pair_width, 5)
    gm1 = pair_gm_id * side
    load_width, load_row = width_for("pmos", side, 8.0, 5)
    load_width = up(load_width, 0.1e-6)
    gm_load = 8.0 * side
    density = 2 * 4 * kt * (2 / 3) / gm1 * (1 + gm_load / gm1)
    report.note(f"pair: {PAIR['units']} units of {um(PAIR['w'])}/{um(PAIR['l'])} a side, sized at {side * 1e6:g} uA "
                f"and run at {tail / 2 * 1e6:g} uA, "
                f"gm/ID {pair_gm_id:.1f}, gm1 {gm1 * 1e6:.1f} uS")
    report.note(f"input white noise of pair and load {math.sqrt(density) * 1e9:.1f} nV/rtHz "
                f"against a budget of {NOISE_BUDGET * 1e9:g}")
    for index in range(1, 9):
        report.size(f"XMa{index}", "diff_pair_large unit", w=um(PAIR["w"]), l=um(PAIR["l"]), ng=2)
    load_width, load_fingers = fingers(load_width)
    for name in ("XMl1", "XMl2"):
        report.size(name, f"PMOS load, gm/ID 8 at {side * 1e6:g} uA keeps its noise below the pair's",
                    w=um(load_width), l="5u", ng=load_fingers)
    cascode, _ = width_for("nmos", side, 20.0, 2)
    cascode, cascode_fingers = fingers(up(cascode, 0.5e-6))
    for name in ("XMc1", "XMc2"):
        report.size(name, f"output cascode, gm/ID 20 at {side * 1e6:g} uA", w=um(cascode), l="2u", ng=cascode_fingers)

    # pass device, from the 0.4u table scaled by length to the drawn 0.45u
    stretch = 0.45 / 0.4
    wide = PASS_CURRENT / at_vgs("pmos", PASS_VSG_MAX, 0.4, "ss", -40)[0] * stretch
    heavy = vgs_at("pmos", PASS_CURRENT * stretch / PASS_WIDTH, 0.4, "ss", -40)
    light = vgs_at("pmos", PASS_LIGHT * stretch / PASS_WIDTH, 0.4, "ff", 125)
    unit = PASS_WIDTH / PASS_UNITS
    for index in range(1, PASS_UNITS + 1):
        report.size(f"XMpass{index}", f"unit {index} of {PASS_UNITS}, {um(PASS_WIDTH)} in all rather than the {um(wide)} "
                    f"that holds {PASS_CURRENT * 1e3:g} mA within VSG {PASS_VSG_MAX} V at ss, -40 C: less gate charge "
                    f"in a load step. It needs VSG {heavy:.2f} V there, and {light:.2f} V for {PASS_LIGHT * 1e6:g} uA "
                    "at ff, 125 C (studies/ldo_boost)", w=um(unit), l="0.45u", ng=round(unit / 10e-6))

    # bias loop compensation
    bias_cap = 5e-12
    bias_side = 0.5e-6 * math.ceil(math.sqrt(bias_cap / MIM_DENSITY) * 2e6 - 1e-9)
    report.size("XCb", f"C_B {MIM_DENSITY * (bias_side * 1e6) ** 2 * 1e-12 * 1e12:.2f} pF from PB to VIN: a loop-gain "
                "sweep of the bias loop gave 61 to 78 degrees of margin at 3 pF and 80 to 86 at 10 pF", w=um(bias_side),
                l=um(bias_side))

    # fast-set switch: its on resistance with C_F settles the pre-charge five time constants within PRECHARGE
    target = PRECHARGE / 5 / FILTER_CAP
    density, saturation = at_vgs("nmos", VIN_MIN - VREF, 0.45, "ss", -40)
    switch = up(saturation / (2 * density * target), 0.5e-6)
    report.size("XMfs1", f"R_on {target / 1e3:.1f} kOhm at VGS {VIN_MIN - VREF:.1f} V, ss, -40 C, from {um(switch)}: "
                f"{PRECHARGE * 1e6:g} us pre-charge of C_F is five time constants. Drawn at the narrowest finger",
                w=um(max(switch, FINGER_MIN)), l="0.45u", ng=1)
    report.size("XMfs2", "PMOS half of the fast-set gate, as wide and as long as the NMOS half",
                w=um(max(switch, FINGER_MIN)), l="0.45u", ng=1)
    report.note("the load-step boost is sized with the step and duty benches (studies/ldo_boost); there is no output "
                "pull-down")
    for name in ("XMpc1", "XMpc2"):
        report.size(name, f"load cascode at {tail / 2 * 1e6:g} uA, short and wide so that P2 stays low in impedance "
                    "under C_R's current; bulk on its source, so VIN ripple does not reach P2 through the body",
                    w="10u", l="0.5u", ng=2)
    report.size("XMpd", "load cascode gate diode: at one master unit it sits 0.14 to 0.26 V further from VIN than the "
                "cascode's own VSG, which keeps the PMOS loads in saturation at rest", w="2u", l="2u", ng=1)
    report.size("XMps", "NMOS master unit, the load cascode gate diode's current", w=um(bias["nmos"]), l="10u", ng=1)
    report.size("XCp", "C_P 0.15 pF on VCP: the loop bench's operating point at tt and ss, -40 C converged to a dead "
                "amplifier without it, and 1.35 pF let VOUT overshoot to 1.54 V at power-up (studies/ldo_boost)",
                w="10u", l="10u")
    cr_units, cr_side = 4, 29e-6
    cr = cr_units * MIM_DENSITY * (cr_side * 1e6) ** 2 * 1e-12
    for index in range(1, cr_units + 1):
        report.size(f"XCr{index}", f"C_R {cr * 1e12:.2f} pF into P2 pulls the pass gate up on a release, as C_C pulls "
                    "it down on a droop", w=um(cr_side), l=um(cr_side))
    for index in range(1, cr_units + 1):
        report.size(f"XCx{index}", f"C_X {cr * 1e12:.2f} pF, equal to C_R, cancels the VIN ripple that C_R feeds to the "
                    "gate", w=um(cr_side), l=um(cr_side))
    cancel = 25e3
    segments(report, "XRx", f"R_X {cancel / 1e3:g} kOhm: C_X stays in phase at 100 kHz and off D2 during a 100 ns "
             "step", cancel * (0.5e-6 - RHIGH_NARROWING) / RHIGH_SHEET)

    # compensation, filter and output capacitor
    cc_units, cc_side = 4, 29e-6
    cc = cc_units * MIM_DENSITY * (cc_side * 1e6) ** 2 * 1e-12
    for index in range(1, cc_units + 1):
        report.size(f"XCc{index}", f"C_C {cc * 1e12:.2f} pF into D2 in {cc_units} units, sized for the margin at 10 uA "
                    "before C_R was added (studies/ldo_compensation)", w=um(cc_side), l=um(cc_side))
    damping_side = 12e-6
    report.size("XCm", f"C_M {MIM_DENSITY * (damping_side * 1e6) ** 2:.2f} pF damps the local loop at 2 mA as well as "
                "0.49 pF did, and loads the pass gate less on a 1 us release (studies/ldo_boost)", w=um(damping_side),
                l=um(damping_side))
    damping = 100e3
    segments(report, "XRm", f"R_M {damping / 1e3:g} kOhm keeps C_M off the pass gate early in a step",
             damping * (0.5e-6 - RHIGH_NARROWING) / RHIGH_SHEET, 0.5e-6)
    cascode_cap = 4e-12
    cascode_side = 0.5e-6 * math.floor(math.sqrt(cascode_cap / MIM_DENSITY) * 2e6 + 1e-9)
    report.size("XCv", f"C_V {MIM_DENSITY * (cascode_side * 1e6) ** 2 * 1e-12 * 1e12:.2f} pF holds VC while D2 follows "
                "VOUT in a step", w=um(cascode_side), l=um(cascode_side))
    filter_res = 1 / (2 * math.pi * FILTER_CORNER * FILTER_CAP)
    segments(report, "XRf", f"R_F {filter_res / 1e6:.2f} MOhm for {FILTER_CORNER:g} Hz with C_F {FILTER_CAP * 1e12:g} pF",
             filter_res * (0.5e-6 - RHIGH_NARROWING) / RHIGH_SHEET)
    for prefix, total in (("XCf", FILTER_CAP), ("XCo", OUTPUT_CAP)):
        count = math.ceil(total / MIM_UNIT_MAX - 1e-9)
        side = 0.5e-6 * math.floor(math.sqrt(total / count / MIM_DENSITY) * 2e6 + 1e-9)
        for index in range(1, count + 1):
            report.size(f"{prefix}{index}", f"{total * 1e12:g} pF in {count} units", w=um(side), l=um(side))

    # VIN-good lockout
    lock = lockout()
    report.note(f"lockout at tt, 27 C from the tables: rising threshold {lock['rising']:.2f} V at "
                f"{lock['rising_current'] * 1e6:.2f} uA, falling {lock['falling']:.2f} V; the corners are simulated "
                "in studies/ldo_lockout")
    for name in ("XMud", "XMul"):
        report.size(name, f"lockout mirror, 1:1 from the divider into N1: at the divider's "
                    f"{lock['divider'] * 1e6:.2f} uA at {VIN_MAX:g} V it needs VSG {lock['vsg']:.2f} V "
                    f"(gm/ID {gm_id_at('pmos', lock['divider'] / MIRROR['w'], MIRROR['l']):.1f}), which leaves the "
                    "divider its headroom", w=um(MIRROR["w"]), l=f"{MIRROR['l']}u", ng=1)
    strings = (("XRu", "R_U", "upper"), ("XRd", "R_D", "lower"), ("XRh", "R_H", "hysteresis"))
    for prefix, label, key in strings:
        segments(report, prefix, f"{label} {lock[key] / 1e6:.2f} MOhm of the lockout divider, which draws "
                 f"{lock['divider'] * 1e6:.2f} uA at {VIN_MAX:g} V", SEGMENTS[prefix] * LOCKOUT_SEGMENT)
    stack_length = COMPARATOR["l"] * COMPARATOR["stack"]
    for index in range(1, COMPARATOR["stack"] + 1):
        report.size(f"XMuc{index}", f"lockout comparator, {index} of {COMPARATOR['stack']} in series at the kit's "
                    f"longest finger, 1u/{stack_length}u in all: it trips at {lock['rising_current'] * 1e6:.2f} uA "
                    f"and VGS {lock['rising_vgs']:.2f} V, below its zero-temperature-coefficient point at "
                    f"{lock['ztc_current'] * 1e6:.2f} uA and {lock['ztc_vgs']:.2f} V",
                    w=um(COMPARATOR["w"]), l=f"{COMPARATOR['l']}u", ng=1)
    hold_side = 10e-6
    report.size("XCu", f"C_U {MIM_DENSITY * (hold_side * 1e6) ** 2:.2f} pF from N1 to VIN holds N1 at VIN while VIN "
                "ramps", w=um(hold_side), l=um(hold_side))
    kick_side = 40e-6
    kick = MIM_DENSITY * (kick_side * 1e6) ** 2
    share = kick / (kick + MIM_DENSITY * (bias_side * 1e6) ** 2)
    report.size("XCk", f"C_K {kick:.2f} pF from PB to ENB: when ENB falls at enable, C_K against C_B kicks PB down by "
                f"{share:.2f} of VIN ({share * VIN_TYPICAL:.2f} V at {VIN_TYPICAL:g} V, less what the gates on PB "
                "take), so that the bias starts within the FAST_SET window. It draws no static current",
                w=um(kick_side), l=um(kick_side))

    # logic and switches, sized by hand
    for name, reason, params in FIXED:
        report.size(name, reason, **params)

    print("\n".join(report.lines))
    if args.check:
        path = Path(args.check)
        if not path.is_file():
            print(f"sizing: {path} is missing", file=sys.stderr)
            return 1
        try:
            faults = differences(report.lines, path.read_text())
        except ValueError as error:
            print(f"sizing: {path}: {error}", file=sys.stderr)
            return 1
        for fault in faults:
            print(f"sizing: {fault}", file=sys.stderr)
        if faults:
            return 1
        print(f"sizing: every printed size matches {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
