import pytest

from conftest import CASES, ROOT

import importlib.util

spec = importlib.util.spec_from_file_location("compare", ROOT / "studies" / "ldo_klu" / "compare.py")
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)

FLOOR = ["--floor", "step_ripple=0.01"]


def run(capsys, first, second, *extra):
    status = compare.main([str(CASES / first), str(CASES / second), *FLOOR, *extra])
    return status, capsys.readouterr()


def test_just_inside_the_tolerance_passes(capsys):
    status, out = run(capsys, "values_base.csv", "values_inside.csv")
    assert status == 0
    assert "largest difference 0.0989 % (load_step" in out.out


def test_just_outside_the_tolerance_fails(capsys):
    status, out = run(capsys, "values_base.csv", "values_outside.csv")
    assert status == 1
    assert "largest difference 0.1010 % (load_step" in out.out
    assert "outside 0.1 %" in out.out


@pytest.mark.parametrize("first, second", [("values_base.csv", "values_inside.csv"),
                                           ("values_inside.csv", "values_base.csv")])
def test_worst_is_the_largest_difference_in_either_order(capsys, first, second):
    status, out = run(capsys, first, second)
    assert status == 0
    assert "(load_step at ss temp=125.0 vdd=2.7)" in out.out


def test_figure_under_its_floor_is_listed_but_not_judged(capsys):
    # step_ripple differs by half between the two files, far below its floor
    status, out = run(capsys, "values_base.csv", "values_inside.csv")
    assert status == 0
    assert "(not judged)" in out.out


def test_floor_that_is_not_a_number_fails(capsys):
    status = compare.main([str(CASES / "values_base.csv"), str(CASES / "values_inside.csv"), "--floor", "step_ripple=low"])
    assert status == 1
    assert "is not ROW=VALUE" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [("values_garbled.csv", "'1.2x' is not a number"),
                                           ("values_fewer.csv", "differ in their points"),
                                           ("values_foreign.csv", "not a values.csv"),
                                           ("values_missing.csv", "No such file")])
def test_bad_input_fails(capsys, name, message):
    status, out = run(capsys, "values_base.csv", name)
    assert status == 1
    assert message in out.err


def test_nothing_judged_fails(capsys):
    status = compare.main([str(CASES / "values_base.csv"), str(CASES / "values_base.csv"),
                           "--floor", "vout=10", "--floor", "load_step=1000", "--floor", "step_ripple=1"])
    assert status == 1
    assert "no figure was judged" in capsys.readouterr().err
