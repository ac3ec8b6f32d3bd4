import subprocess
import sys

import pytest

from conftest import CASES, ROOT, kit_env, klayout

BUILD = ROOT / "layout" / "build.py"


def build(tmp_path, env=None, **variables):
    done = klayout(BUILD, env=env, out=tmp_path / "gds", **variables)
    written = list((tmp_path / "gds").glob("*")) if (tmp_path / "gds").exists() else []
    return done, written


def test_good_case_is_built(tmp_path, pylib):
    done, written = build(tmp_path, spec=CASES / "pair_minimum.json")
    assert done.returncode == 0, done.stderr
    assert [path.name for path in written] == ["pair_minimum.gds"]
    assert "layout: laygo2 0.6.9" in done.stdout


def test_width_below_the_minimum(tmp_path, pylib):
    done, written = build(tmp_path, spec=CASES / "pair_narrow.json")
    assert done.returncode != 0
    assert "finger width 290 nm is below the kit's minimum of 300 nm" in done.stderr
    assert written == []


def test_length_below_the_minimum(tmp_path, pylib):
    done, written = build(tmp_path, spec=CASES / "pair_short.json")
    assert done.returncode != 0
    assert "length 440 nm is below the kit's minimum of 450 nm" in done.stderr
    assert written == []


def test_unknown_kit(tmp_path, pylib):
    done, written = build(tmp_path, env=kit_env(LEGRID_KIT="nokit"), cell_list="mirror_small")
    assert done.returncode != 0
    assert "unknown kit 'nokit'" in done.stderr
    assert written == []
    netlist = subprocess.run([sys.executable, "scripts/netlist.py", "--out", str(tmp_path / "netlist")], cwd=ROOT,
                             env=kit_env(LEGRID_KIT="nokit"), capture_output=True, text=True)
    assert netlist.returncode != 0 and "unknown kit 'nokit'" in netlist.stderr
    assert not (tmp_path / "netlist").exists()


def test_missing_pdk_root(tmp_path, pylib):
    done, written = build(tmp_path, env=kit_env(PDK_ROOT=None), cell_list="mirror_small")
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr
    assert written == []


def test_empty_pylib(tmp_path):
    empty = tmp_path / "pylib"
    empty.mkdir()
    done, written = build(tmp_path, env=kit_env(KLAYOUT_PYTHONPATH=str(empty)), cell_list="mirror_small")
    assert done.returncode != 0
    assert "laygo2 does not import" in done.stderr
    assert written == []


def test_unknown_cell(tmp_path, pylib):
    done, written = build(tmp_path, cell_list="mirror_huge")
    assert done.returncode != 0
    assert "no primitive cell mirror_huge" in done.stderr
    assert written == []



SPEC_FAULTS = [
    ("pair_off_grid", "l = 453 nm is off the kit's 5 nm grid"),
    ("pair_fraction_nm", "w = 3301.3 is not a whole number of nanometres"),
    ("pair_microns", "w = 0.2 is not a whole number of nanometres"),
    ("pair_few_tracks", "a finger of 1390 nm (w / ng) holds 2 tracks, row xABBAx needs 3"),
    ("spec_missing_key", "the key ports is missing"),
    ("spec_unknown_key", "the key width is unknown"),
    ("spec_text_number", "l = '1u' is not a number of nanometres"),
    ("spec_ports_string", "ports must be a list of names"),
    ("spec_unit_net", "units A uses the net 'DX', which is not a port"),
    ("spec_rows_string", "rows must be a list of strings"),
    ("spec_garbled", "is not valid JSON"),
    ("spec_rows_unequal", "rows xABBAx and xBAx differ in length (6 and 4 units)"),
    ("spec_outer_nmos", "outer = W asks for a substrate ring around the well, which only a pmosHV array has"),
    ("spec_port_twice", "ports names DB twice"),
    ("spec_negative_w", "w = -2840 nm is not a positive size"),
    ("spec_length_microns", "l = 1 nm is below the kit's minimum of 450 nm; sizes are given in nm, so 1 um is l = 1000"),
    ("spec_width_microns", "w = 2.84 is not a whole number of nanometres; sizes are given in nm, so 2.84 um is w = 2840"),
    ("cap_missing_key", "cap_missing_key: the key columns is missing"),
    ("cap_unknown_key", "cap_unknown_key: the key width is unknown"),
    ("cap_text_unit", "unit = '6u' is not a number of nanometres"),
    ("cap_unit_microns", "unit = 6 nm is below the kit's minimum of 1140 nm; sizes are given in nm, so 6 um is unit = 6000"),
    ("cap_unit_fraction", "unit = 6.5 is not a whole number of nanometres; sizes are given in nm, so 6.5 um is unit = 6500"),
    ("cap_negative_unit", "unit = -6000 nm is not a positive size"),
    ("cap_unit_odd", "unit = 6005 nm is not a multiple of 10 nm"),
    ("cap_too_large", "100000 by 100000 nm gives 15019.0 fF, above the kit's maximum of 8000 fF"),
    ("cap_rows_string", "rows must be a list of group names, one a row, not 'ABxBA'"),
    ("cap_columns_text", "columns = '3' is not a number of columns"),
    ("cap_dummies_text", "dummies = 'yes' is not true or false"),
    ("cap_row_not_port", "rows holds 'C', which is neither a group port nor x"),
    ("cap_no_bottom", "ports has no BOT, the bottom plate of every unit"),
    ("cap_unknown_device", "device 'nokit_cap' is not one that a spec can draw; the devices are nmosHV, pmosHV, cmim"),
    ("spec_absent", "can't be read"),
]


@pytest.mark.parametrize("case, message", SPEC_FAULTS, ids=[case for case, _ in SPEC_FAULTS])
def test_spec_fault_draws_nothing(tmp_path, pylib, case, message):
    done, written = build(tmp_path, spec=CASES / f"{case}.json")
    assert done.returncode != 0
    assert message in done.stderr and "Traceback" not in done.stderr, done.stderr
    assert written == []


def test_odd_fingers_with_a_length_on_5_nm_are_placed(tmp_path, pylib):
    done, written = build(tmp_path, spec=CASES / "pair_odd_fingers.json")
    assert done.returncode == 0, done.stderr
    assert [path.name for path in written] == ["pair_odd_fingers.gds"]
