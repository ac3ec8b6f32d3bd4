import pytest

from benchrun import either_side, meets


@pytest.mark.parametrize("config, row, key, expected", [
    ("ldo.limits.toml", "quiescent", "max", [(29.7, True), (30.3, False)]),
    ("ldo.limits.toml", "psrr", "min", [(30.3, True), (29.7, False)]),
    ("primitives.limits.toml", "pair_offset", "min", [(-5.94, True), (-6.06, False)]),
    ("primitives.limits.toml", "pair_offset", "max", [(5.94, True), (6.06, False)]),
])
def test_either_side_steps_toward_and_past_the_limit(config, row, key, expected):
    found = either_side(config, row, key)
    assert [value for value, _ in found] == pytest.approx([value for value, _ in expected])
    assert [met for _, met in found] == [met for _, met in expected]


@pytest.mark.parametrize("value, met", [(-6.0, True), (-6.001, False), (6.0, True), (6.001, False), (0.0, True)])
def test_meets_holds_both_ends(value, met):
    assert meets(value, "primitives.limits.toml", "pair_offset") == met


@pytest.mark.parametrize("config, row", [("ldo.limits.toml", "nokit_row"), ("ldo.toml", "vout")])
def test_unknown_row_fails(config, row):
    with pytest.raises(KeyError, match="0 rows named"):
        meets(1.0, config, row)


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        either_side("nokit.limits.toml", "vout", "min")
