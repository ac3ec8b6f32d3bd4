import pytest

from conftest import ROOT, json_lines, klayout

# space, width and run in nm, from the kit's layout rules (Metal1, Metaln and TopMetal2 sections)
LIMITS = {"M1.e": (220, 300, 1000), "M1.f": (600, 10000, 10000), "TM2.bR": (5000, 5000, 50000),
          **{f"M{level}.e": (240, 390, 1000) for level in range(2, 6)},
          **{f"M{level}.f": (600, 10000, 10000) for level in range(2, 6)}}
RULES = tuple(LIMITS)
# a wide line beside a narrow one, at or just past one limit of the rule, the other two limits passed by 10 nm
CASES = {"width_at": True, "width_over": False, "run_at": True, "run_over": False, "space_at": True,
         "space_under": False}


def microns(nanometres):
    return f"{nanometres / 1000:.3f}"


@pytest.fixture(scope="module")
def results(pylib):
    found = json_lines(klayout(ROOT / "tests" / "klayout" / "wide_limits.py"))
    return {(entry["rule"], entry["case"]): entry for entry in found}


def test_every_rule_has_every_case(results):
    assert sorted(results) == sorted((rule, case) for rule in RULES for case in CASES)


@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("rule", RULES)
def test_wide_space_at_and_past_each_limit(results, rule, case):
    entry = results[(rule, case)]
    space, width, run = entry["limits"]
    assert (space, width, run) == LIMITS[rule]
    line = next(text for text in entry["lines"] if text.startswith(f"{rule}: "))
    assert entry["passed"] == CASES[case]
    if case == "width_at":
        assert line.startswith(f"{rule}: no {entry['layer']} over {microns(width)} um wide")
    elif case == "run_at":
        assert line.startswith(f"{rule}: no space under {microns(4 * space)} um beside wide {entry['layer']}")
    else:
        least = {"space_at": space, "space_under": space - 1}.get(case, space - 10)
        assert line.startswith(f"{rule}: smallest space {microns(least)} um")
