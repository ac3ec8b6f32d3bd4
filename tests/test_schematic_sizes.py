import os

import pytest

from conftest import ROOT
from legrid.tech import LegridError, Tech, check_size, nanometres

LDO = ROOT / "cells" / "ldo.spice"
KINDS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "rhigh": "rhigh", "cap_cmim": "cmim"}


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    monkeypatch.delenv("LEGRID_KIT", raising=False)


def devices(text):
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        models = [word for word in words[1:] if word in KINDS]
        if len(models) != 1:
            raise AssertionError(f"{words[0]}: no kit device that the size check knows")
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if "m" in params:
            raise AssertionError(f"{words[0]}: m= is not allowed, repeat the instance")
        found.append((words[0], KINDS[models[0]], params))
    if not found:
        raise AssertionError("the netlist holds no device")
    return found


def mim_capacitance(width, length):
    # the kit's PCell formula, from the rule table: area and perimeter terms on the drawn size plus lwd
    rules = Tech().rules
    area = float(rules["cmim_caspec"][:-1]) * 1e-3 * 1e-12
    perimeter = float(rules["cmim_cpspec"][:-1]) * 1e-12 * 1e-6
    grow = nanometres(rules["cmim_lwd"]) * 1e-3
    width, length = width * 1e-3 + grow, length * 1e-3 + grow
    return width * length * area + 2 * (width + length) * perimeter


def check(name, kind, params):
    try:
        sizes = {key: nanometres(value) for key, value in params.items() if key in ("w", "l")}
        if "ng" in params:
            sizes["ng"] = int(params["ng"])
        check_size(kind, sizes)
    except (LegridError, KeyError, ValueError) as error:
        raise AssertionError(f"{name}: {error}") from error
    if kind == "cmim":
        largest = float(Tech().rules["cmim_maxC"][:-1]) * 1e-12
        value = mim_capacitance(sizes["w"], sizes["l"])
        if value > largest:
            raise AssertionError(f"{name}: {value * 1e12:.3f} pF is above the kit's {largest * 1e12:g} pF")


def check_netlist(text):
    for name, kind, params in devices(text):
        check(name, kind, params)


def test_every_device_is_within_the_kit():
    check_netlist(LDO.read_text())


def test_the_netlist_has_every_kind():
    assert {kind for _, kind, _ in devices(LDO.read_text())} == set(KINDS.values())


def test_capacitance_formula_matches_the_unit_figure():
    assert mim_capacitance(64500, 64500) == pytest.approx(6.25e-12, rel=2e-3)


@pytest.mark.parametrize("line", [
    "XM1 D G S B sg13_hv_nmos w=10.01u l=1u ng=1",
    "XM1 D G S B sg13_hv_pmos w=20.02u l=1u ng=2",
    "XM1 D G S B sg13_hv_nmos w=1u l=10.01u ng=1",
    "XM1 D G S B sg13_hv_nmos w=1u l=0.44u ng=1",
    "XC1 A B cap_cmim w=73u l=73u",
    "XC1 A B cap_cmim w=1.13u l=5u",
    "XR1 A B VSS rhigh w=0.49u l=10u b=0",
    "XM1 D G S B sg13_hv_nmos w=2u l=1u ng=1 m=2",
])
def test_device_past_a_limit_fails(line):
    with pytest.raises(AssertionError):
        check_netlist(line)


@pytest.mark.parametrize("line", [
    "XM1 D G S B sg13_hv_nmos w=10u l=10u ng=1",
    "XM1 D G S B sg13_hv_pmos w=20u l=0.4u ng=2",
    "XC1 A B cap_cmim w=72.5u l=72.5u",
])
def test_device_at_a_limit_passes(line):
    check_netlist(line)


@pytest.mark.parametrize("text", ["", "XM1 D G S B nokit_nmos w=1u l=1u ng=1", "XM1 D G S B sg13_hv_nmos w=1q l=1u"])
def test_empty_or_garbled_netlist_fails(text):
    with pytest.raises(AssertionError):
        check_netlist(text)
