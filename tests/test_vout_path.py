import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies" / "ldo_layout"))
import vout_path  # noqa: E402

FINGER = "X{n} {drain} gate VIN VIN sg13_hv_pmos w=10u l=0.45u\n"


def netlist(tmp_path, text):
    path = tmp_path / "ldo.spice"
    path.write_text(".subckt ldo VIN VSS VOUT FB VREF EN FAST_SET\n" + text + ".ends\n")
    return path


def run(path, capsys):
    status = vout_path.main([str(path)])
    return status, capsys.readouterr()


@pytest.mark.parametrize("first, second", [("1", "3"), ("3", "1")])
def test_two_fingers_in_either_order(tmp_path, capsys, first, second):
    path = netlist(tmp_path, FINGER.format(n=1, drain="VOUT__a") + FINGER.format(n=2, drain="VOUT__b")
                   + f"R1 VOUT__a VOUT {first}\nR2 VOUT__b VOUT {second}\n")
    status, out = run(path, capsys)
    assert status == 0, out.err
    assert "mean 2.000 mV (1.000 Ohm), largest 3.000 mV" in out.out
    assert "largest drop at any point of VOUT: 3.000 mV" in out.out


def test_dummy_on_vin_is_not_a_finger(tmp_path, capsys):
    path = netlist(tmp_path, FINGER.format(n=1, drain="VOUT__a") + "X2 VIN VIN VIN VIN sg13_hv_pmos w=10u l=0.45u\n"
                   + "R1 VOUT__a VOUT 2\n")
    status, out = run(path, capsys)
    assert status == 0, out.err
    assert "pass fingers: 1," in out.out
    assert "mean 4.000 mV (2.000 Ohm)" in out.out


@pytest.mark.parametrize("text, message", [
    ("", "no pass finger"),
    ("R1 VOUT__a VOUT 2\n", "no pass finger"),
    (FINGER.format(n=1, drain="VOUT__a") + "R1 VOUT__a VOUT 2x\n", "is not a number"),
    (FINGER.format(n=1, drain="VOUT__a") + "R1 VOUT__a VOUT 0\n", "has 0.0 Ohm"),
    (FINGER.format(n=1, drain="VOUT__a") + "R1 VOUT__a VOUT__b 2\n", "no wire reaches the VOUT port"),
    (FINGER.format(n=1, drain="VOUT__a") + FINGER.format(n=2, drain="VOUT__c")
     + "R1 VOUT__a VOUT 2\nR2 VOUT__c VOUT__d 1\n", "is not joined to the VOUT port"),
    ("X1 VOUT__a gate VOUT__b VIN sg13_hv_pmos w=10u l=0.45u\nR1 VOUT__a VOUT 2\n", "2 channel terminals"),
])
def test_refused(tmp_path, capsys, text, message):
    status, out = run(netlist(tmp_path, text), capsys)
    assert status == 1
    assert message in out.err


def test_missing_file_fails(tmp_path, capsys):
    status, out = run(tmp_path / "absent.spice", capsys)
    assert status == 1
    assert "absent.spice" in out.err
