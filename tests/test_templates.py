from conftest import klayout, json_lines, ROOT


def test_bbox_equals_the_pcell_drawn_directly(pylib):
    for case in json_lines(klayout(ROOT / "tests/klayout/templates.py")):
        left, bottom, right, top = case["direct"]
        assert case["template"] == [0, 0, right - left, top - bottom], case


def test_pins_follow_the_pcell(pylib):
    found = {(c["kind"], c["params"].get("ng")): c for c in json_lines(klayout(ROOT / "tests/klayout/templates.py"))}
    assert found[("nmosHV", 2)]["pins"] == ["D0", "G0", "G1", "S0", "S1"]
    assert found[("pmosHV", 4)]["pins"] == ["D0", "D1", "G0", "G1", "G2", "G3", "S0", "S1", "S2"]
    assert found[("nmosHV", 1)]["nets"] == ["D", "G", "S"]
    assert found[("rhigh", None)]["nets"] == ["MINUS", "PLUS"]
    assert found[("cmim", None)]["nets"] == ["MINUS", "PLUS"]
    assert found[("ptap1", None)]["nets"] == ["B"]
