import pytest

from conftest import ROOT, json_lines, klayout


@pytest.fixture(scope="module")
def report(pylib):
    return json_lines(klayout(ROOT / "tests/klayout/export.py"))[0]


@pytest.mark.parametrize("case, verdict", [
    ("instance [10, 20]", "placed"),
    ("instance [1.3, 0]", "instance probe at [1.0, 0.0] nm is off the 10 nm placement grid"),
    ("instance [1, 0]", "instance probe at [1.0, 0.0] nm is off the 10 nm placement grid"),
    ("instance [0, 5]", "instance probe at [0.0, 5.0] nm is off the 10 nm placement grid"),
    ("via [10, 20]", "placed"),
    ("via [5, 0]", "via probe at [5.0, 0.0] nm is off the 10 nm placement grid"),
    ("via [0, 2.5]", "via probe at [0.0, 2.0] nm is off the 10 nm placement grid"),
])
def test_placement_grid_on_export(report, case, verdict):
    assert report[case] == verdict


# laygo2 truncates xy to whole nm when it is assigned, so the exporter never sees the fraction
@pytest.mark.xfail(strict=True, reason="legrid:miss:export_truncated_placement: laygo2 cuts 10.3 nm to 10 nm "
                                       "before the exporter sees it")
def test_fraction_on_the_grid_is_refused(report):
    assert report["instance [10.3, 0]"] != "placed"
