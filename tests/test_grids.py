from conftest import klayout, json_lines, ROOT


def test_pitches_and_snapping(pylib):
    report = json_lines(klayout(ROOT / "tests/klayout/grids.py"))[0]
    pitches, rules = report["pitches"], report["rules"]
    assert pitches == {"Metal1": 400, "Metal2": 500, "Metal3": 500, "Metal4": 500, "Metal5": 500, "TopMetal1": 3300}
    for metal, (width, space, pad) in rules.items():
        assert pitches[metal] >= max(width, pad) + space, metal
        assert pitches[metal] - 100 < max(width, pad) + space, metal
    assert report["snap"] == [1230, 1235, -1230, 1235]
    assert report["routing_23"] == {"xy": [1500, 1000], "vertical": "Metal3", "horizontal": "Metal2"}
    assert report["routing_12"]["xy"] == [1200, 1000]
    assert report["routing_5t"] == {"xy": [1500, 6600], "vertical": "Metal5", "horizontal": "TopMetal1"}


def placement_report():
    return json_lines(klayout(ROOT / "tests/klayout/grids.py"))[0]["placement"]


def test_placement_grid(pylib):
    placement = placement_report()
    assert placement["[1000, 2000]"] == "placed"
    assert placement["[0, 0]"] == "placed"
    assert "off the 10 nm placement grid" in placement["[1005, 2000]"]
    assert "off the 10 nm placement grid" in placement["[1000, 2003]"]
