import itertools
import tomllib

import pytest

from benchrun import BenchError, run_bench
from conftest import CASES, ROOT

STANDIN = (CASES / "ldo_headroom.spice").read_text()
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "ldo.toml").read_text())["spec"]}
LIMITS = {"top_v": ROWS["headroom_top"]["min"], "bottom_v": ROWS["headroom_bottom"]["min"],
          "pair_v": ROWS["headroom_pair"]["min"]}
FLOORS = {**LIMITS, "vout_low_v": ROWS["headroom_vout_low"]["min"]}
CEILINGS = {"vout_high_v": ROWS["headroom_vout_high"]["max"]}
CORNERS = {"tt": (3.3, "typ"), "ss": (2.7, "wcs"), "ff": (3.6, "bcs")}

# the chain of drain-source links that each figure spans; the enable switches are left out because they are off
SPANS = {"top_v": [("GATE", "P2"), ("P2", "VIN")], "bottom_v": [("GATE", "D2")], "pair_v": [("D2", "TAIL")]}
SWITCHES = ("EN", "ENB")


def headroom(tmp_path, netlist):
    figures = run_bench(tmp_path, "headroom", "ldo", netlist_text=netlist)
    missing = [name for name in (*FLOORS, *CEILINGS) if name not in figures]
    if missing:
        raise BenchError(f"the headroom bench printed no {', '.join(missing)}")
    return figures


def test_figures_of_a_known_stand_in(tmp_path):
    # top and bottom are least at 2.7 V, pair at 3.6 V
    figures = headroom(tmp_path, STANDIN)
    assert figures["top_v"] == pytest.approx(0.1 * 2.7, abs=1e-6)
    assert figures["bottom_v"] == pytest.approx(0.4 * 2.7, abs=1e-6)
    assert figures["pair_v"] == pytest.approx(1.5 - 0.25 * 3.6, abs=1e-6)
    assert figures["vout_low_v"] == pytest.approx(1.2 - 0.01 * 0.6, abs=1e-6)
    assert figures["vout_high_v"] == pytest.approx(1.2 + 0.01 * 0.3, abs=1e-6)


def test_vout_falling_with_vin(tmp_path):
    falling = STANDIN.replace("VIN VSS 0.01", "VIN VSS -0.01").replace("VSS -0.033", "VSS 0.033")
    figures = headroom(tmp_path, falling)
    assert figures["vout_low_v"] == pytest.approx(1.2 - 0.01 * 0.3, abs=1e-6)
    assert figures["vout_high_v"] == pytest.approx(1.2 + 0.01 * 0.6, abs=1e-6)


def placed(figure, value):
    # moves one figure of the stand-in to the given value, the others keep theirs apart from the two VOUT
    # figures, which move together and stay 9 mV apart
    if figure == "top_v":
        share = value / 2.7
        return STANDIN.replace("VIN GATE 1k", f"VIN GATE {share * 10}k").replace(
            "GATE VSS 9k", f"GATE VSS {(1 - share) * 10}k")
    if figure == "bottom_v":
        share = 0.9 - value / 2.7
        return STANDIN.replace("VIN D2 5k", f"VIN D2 {(1 - share) * 10}k").replace(
            "D2 VSS 5k", f"D2 VSS {share * 10}k")
    if figure == "pair_v":
        return STANDIN.replace("SHIFT VSS -1.5", f"SHIFT VSS {-0.9 - value}")
    supply = {"vout_low_v": 2.7, "vout_high_v": 3.6}[figure]
    return STANDIN.replace("LEVEL VSS -0.033", f"LEVEL VSS {value - 1.2 - 0.01 * supply}")


@pytest.mark.parametrize("figure", sorted(FLOORS) + sorted(CEILINGS))
@pytest.mark.parametrize("offset", [-0.002, 0.002])
def test_figure_either_side_of_its_limit(tmp_path, figure, offset):
    if figure in FLOORS:
        limit, inside = FLOORS[figure], offset > 0
    else:
        limit, inside = CEILINGS[figure], offset < 0
    value = limit + offset
    figures = headroom(tmp_path, placed(figure, value))
    assert figures[figure] == pytest.approx(value, abs=1e-6)
    met = figures[figure] >= limit if figure in FLOORS else figures[figure] <= limit
    assert met == inside


@pytest.mark.parametrize("netlist", [
    "\n".join(line for line in STANDIN.splitlines() if "D2" not in line),
    STANDIN.replace(".subckt ldo", ".subckt nothing").replace(".ends ldo", ".ends nothing"),
])
def test_missing_net_or_cell_voids_the_run(tmp_path, netlist):
    with pytest.raises(BenchError, match="ngspice printed no figure|the headroom bench printed no top_v"):
        headroom(tmp_path, netlist)


def spanning(netlist):
    found = {(figure, link): [] for figure, links in SPANS.items() for link in range(len(links))}
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("XM") or fields[2] in SWITCHES:
            continue
        for figure, links in SPANS.items():
            for link, (drain, source) in enumerate(links):
                if (fields[1], fields[3]) == (drain, source):
                    found[(figure, link)].append((fields[0].lower(), fields[5]))
    return found


def test_limits_cover_the_saturation_voltages(tmp_path):
    # each limit is the sum of the saturation voltages along its chain on the schematic plus 0.1 V
    netlist = (ROOT / "cells" / "ldo.spice").read_text()
    devices = spanning(netlist)
    assert all(devices.values()), devices
    lines = [f"let {figure}_{link}_{name} = @n.xdut.{name}.n{model}[vdss]"
             for (figure, link), found in devices.items() for name, model in found]
    deck = tmp_path / "saturation.sp"
    deck.write_text("saturation voltages of ldo\n.param iload=10u\nVin vin 0 {vdd}\nVref vref 0 1.2\n"
                    "Ven en vin 0\nVfast fast 0 0\nIload vout 0 {iload}\nXdut vin 0 vout vout vref en fast ldo\n"
                    ".control\nop\n" + "\n".join(lines + [f"print {line.split()[1]}" for line in lines]) +
                    "\n.endc\n.end\n")
    worst = {figure: 0.0 for figure in SPANS}
    for (corner, (vdd, passives)), temp, iload in itertools.product(CORNERS.items(), (-40, 125), ("0", "10u", "2m")):
        folder = tmp_path / f"{corner}_{temp}_{iload}"
        folder.mkdir()
        figures = run_bench(folder, deck, "ldo", [("iload=10u", f"iload={iload}")], netlist, corner, temp, vdd,
                            passives)
        assert len(figures) == len(lines)
        links = {}
        for name, value in figures.items():
            figure = name[:name.index("_v_") + 2]
            link = int(name[len(figure) + 1:].split("_")[0])
            links[(figure, link)] = max(links.get((figure, link), 0.0), value)
        for figure in SPANS:
            worst[figure] = max(worst[figure], sum(value for (key, _), value in links.items() if key == figure))
    for figure, limit in LIMITS.items():
        assert 0 < worst[figure] and worst[figure] + 0.1 <= limit + 1e-9, (figure, worst[figure], limit)
