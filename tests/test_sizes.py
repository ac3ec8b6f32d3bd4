import pytest

from legrid.tech import LegridError, Tech, capacitance, check_size


@pytest.mark.parametrize("kind, params, message", [
    ("nmosHV", {"w": 2840, "l": 453, "ng": 2}, "l = 453 nm is off the kit's 5 nm grid"),
    ("pmosHV", {"w": 1000, "l": 1001}, "l = 1001 nm is off the kit's 5 nm grid"),
    ("rhigh", {"w": 1002, "l": 10000}, "w = 1002 nm is off the kit's 5 nm grid"),
    ("cmim", {"w": 5000, "l": 5004}, "l = 5004 nm is off the kit's 5 nm grid"),
    ("nmosHV", {"w": 3301.3, "l": 1000}, "w = 3301.3 is not a whole number of nanometres"),
    ("nmosHV", {"w": 0.2, "l": 1000}, "w = 0.2 is not a whole number of nanometres"),
    ("rhigh", {"w": 1000, "l": 9999.5}, "l = 9999.5 is not a whole number of nanometres"),
    ("nmosHV", {"w": "2840", "l": 1000}, "w = '2840' is not a number of nanometres"),
    ("nmosHV", {"w": 2840, "l": None}, "l = None is not a number of nanometres"),
    ("nmosHV", {"w": 2840, "l": float("nan")}, "l = nan is not a number of nanometres"),
    ("nmosHV", {"w": 2840}, "the size l is missing"),
    ("nmosHV", {"w": 2840, "l": 1000, "ng": 0}, "ng = 0 must be from 1 to the kit's maximum of 100"),
    ("nmosHV", {"w": 30300, "l": 1000, "ng": 101}, "ng = 101 must be from 1 to the kit's maximum of 100"),
    ("nmosHV", {"w": 2845, "l": 1000, "ng": 2}, "does not split into ng = 2 fingers"),
    ("nmosHV", {"w": 2840, "l": 1000, "ng": True}, "ng = True is not a number of fingers"),
    ("rhigh", {"w": 1000, "l": 10000, "ng": 2}, "only a MOS device has fingers"),
    ("nmosHV", {"w": 290, "l": 1000}, "finger width 290 nm is below"),
    ("nmosHV", {"w": 10010, "l": 1000}, "finger width 10010 nm is above"),
    ("nmosHV", {"w": 2840, "l": 445}, "length 445 nm is below the kit's minimum of 450 nm"),
    ("pmosHV", {"w": 2840, "l": 395}, "length 395 nm is below the kit's minimum of 400 nm"),
    ("pmosHV", {"w": 2840, "l": 10005}, "length 10005 nm is above the kit's maximum of 10000 nm"),
    ("rhigh", {"w": 495, "l": 10000}, "below the kit's minimum of 500 by 960 nm"),
    ("rhigh", {"w": 1000, "l": 955}, "below the kit's minimum of 500 by 960 nm"),
    ("rhigh", {"w": 1000, "l": 1000005}, "above the kit's maximum of 1000000 by 1000000 nm"),
    ("cmim", {"w": 1135, "l": 5000}, "below the kit's minimum of 1140 by 1140 nm"),
    ("cmim", {"w": 73000, "l": 73000}, "gives 8007.4 fF, above the kit's maximum of 8000 fF"),
    ("nokit", {"w": 1000, "l": 1000}, "gives no sizes for nokit"),
])
def test_refused(kind, params, message):
    with pytest.raises(LegridError, match=message):
        check_size(kind, params)


@pytest.mark.parametrize("kind, params", [
    ("nmosHV", {"w": 2840, "l": 455, "ng": 1}),
    ("nmosHV", {"w": 3000, "l": 450}),
    ("nmosHV", {"w": 30000, "l": 1000, "ng": 100}),
    ("nmosHV", {"w": 2840.0, "l": 1000.0, "ng": 2.0}),
    ("pmosHV", {"w": 10000, "l": 10000}),
    ("rhigh", {"w": 500, "l": 960}),
    ("cmim", {"w": 72900, "l": 72900}),
    ("cmim", {"w": 1140, "l": 1140}),
])
def test_accepted(kind, params):
    assert check_size(kind, params) == (params["w"], params["l"], params.get("ng", 1))


def test_capacitance_limit_in_either_order():
    tech = Tech()
    assert capacitance(tech, "cmim", 72900, 73000) == pytest.approx(capacitance(tech, "cmim", 73000, 72900))
    assert capacitance(tech, "cmim", 72900, 72900) < 8e-12 < capacitance(tech, "cmim", 73000, 73000)
    assert capacitance(tech, "cmim", 7000, 5000) == pytest.approx(53.62e-15, rel=1e-3)
    for w, l in ((73000, 72950), (72950, 73000)):
        with pytest.raises(LegridError, match="above the kit's maximum of 8000 fF"):
            check_size("cmim", {"w": w, "l": l})
