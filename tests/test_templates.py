import pytest

from conftest import ROOT, json_lines, klayout
from legrid.tech import Tech

SIZED = ("nmosHV", "pmosHV", "rhigh", "cmim")


@pytest.fixture(scope="module")
def cases(pylib):
    found = json_lines(klayout(ROOT / "tests/klayout/templates.py"))
    return {variant: [case for case in found if case["variant"] == variant] for variant in ("template", "swapped")}


def mos_figures(kind, params):
    rule = Tech().rule
    width, length, fingers = params["w"], params["l"], params["ng"]
    finger = width // fingers
    side = rule("TGO_a")
    end = rule("TGO_c") + rule("Gat_c")
    if kind == "pmosHV":
        side, end = max(side, rule("NW_c1")), max(end, rule("NW_c1"))
    pitch = length + 2 * rule("Cnt_f") + rule("Cnt_a")
    bbox = [0, 0, 2 * side + 2 * rule("Cnt_c") + rule("Cnt_a") + fingers * pitch, 2 * end + finger]
    pins = {}
    for index in range(fingers):
        left = side + rule("Cnt_c") + rule("Cnt_a") + rule("Cnt_f") + index * pitch
        pins[f"G{index}"] = [left, end - rule("Gat_c"), left + length, end + finger + rule("Gat_c")]
    for index in range(fingers + 1):
        left = side + rule("Cnt_c") - rule("M1_c") + index * pitch
        strip = [left, end, left + rule("Cnt_a") + 2 * rule("M1_c"), end + finger]
        pins[("S", "D")[index % 2] + str(index // 2)] = strip
    return bbox, pins


def rhigh_figures(params):
    rule = Tech().rule
    width, length = params["w"], params["l"]
    head = rule("Cnt_a") + rule("Cnt_d") + rule("Rhi_d") + rule("Rhi_c")
    bbox = [0, 0, width + 2 * rule("Sal_c"), length + 2 * head]
    left = rule("Sal_c") + rule("CntB_d") - rule("M1_c1")
    right = rule("Sal_c") + width - rule("CntB_d") + rule("M1_c1")
    bottom = rule("Rhi_c") + rule("Cnt_d") - rule("M1_c1")
    top = bottom + rule("Cnt_a") + 2 * rule("M1_c1")
    return bbox, {"PLUS": [left, bottom, right, top], "MINUS": [left, bbox[3] - top, right, bbox[3] - bottom]}


def cmim_figures(params):
    margin = Tech().rule("Mim_c")
    bbox = [0, 0, params["w"] + 2 * margin, params["l"] + 2 * margin]
    return bbox, {"MINUS": bbox}


def mismatches(case):
    """Differences between a template and the figures from the kit's rule values; empty when they agree."""
    if "refused" in case:
        return [f"refused: {case['refused']}"]
    kind, params = case["kind"], case["params"]
    if kind in ("nmosHV", "pmosHV"):
        bbox, pins = mos_figures(kind, params)
    elif kind == "rhigh":
        bbox, pins = rhigh_figures(params)
    else:
        bbox, pins = cmim_figures(params)
    found = [f"bbox {case['template']} != {bbox}"] if case["template"] != bbox else []
    for name, xy in pins.items():
        if case["pins"].get(name) != xy:
            found.append(f"{name} {case['pins'].get(name)} != {xy}")
    if kind == "cmim":
        left, bottom, right, top = case["pins"]["PLUS"]
        if abs(left + right - bbox[2]) > 10 or abs(bottom + top - bbox[3]) > 10:
            found.append(f"PLUS {case['pins']['PLUS']} is not centred on the plate")
    return found


def test_bbox_equals_the_pcell_drawn_directly(cases):
    for case in cases["template"]:
        left, bottom, right, top = case["direct"]
        assert case["template"] == [0, 0, right - left, top - bottom], case


def test_boxes_and_pins_follow_the_rules(cases):
    checked = [case for case in cases["template"] if case["kind"] in SIZED]
    assert len(checked) == 8
    for case in checked:
        assert mismatches(case) == [], case


def test_swapped_w_and_l_is_caught(cases):
    swapped = [case for case in cases["swapped"] if case["kind"] in SIZED]
    assert len(swapped) == 8
    for case in swapped:
        assert mismatches(case), case
    assert sum("refused" in case for case in swapped) == 3


def test_pins_follow_the_pcell(cases):
    found = {(c["kind"], c["params"].get("ng")): c for c in cases["template"]}
    assert sorted(found[("nmosHV", 2)]["pins"]) == ["D0", "G0", "G1", "S0", "S1"]
    assert sorted(found[("pmosHV", 4)]["pins"]) == ["D0", "D1", "G0", "G1", "G2", "G3", "S0", "S1", "S2"]
    assert found[("nmosHV", 1)]["nets"] == ["D", "G", "S"]
    assert found[("rhigh", None)]["nets"] == ["MINUS", "PLUS"]
    assert found[("cmim", None)]["nets"] == ["MINUS", "PLUS"]
    assert found[("ptap1", None)]["nets"] == ["B"]
