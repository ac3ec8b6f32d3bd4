import pytest

from conftest import CASES, ROOT
from importgraph import ImportGraphError, cycles, graph


def test_legrid_has_no_import_cycle():
    edges = graph(ROOT, "legrid")
    assert cycles(edges) == []

    # the lazy imports inside functions are part of the graph
    assert "legrid.primitives.mos_layout" in edges["legrid.primitives.mos_array"]
    assert "legrid.primitives.cap_layout" in edges["legrid.primitives.cap_array"]


def test_planted_cycle_through_a_function_level_import():
    edges = graph(CASES / "import_cycle", "loop")
    assert edges["loop.second"] == {"loop.first"}
    assert edges["loop.third"] == {"loop.second"}
    assert cycles(edges) == [["loop.first", "loop.second"]]


def test_cycle_is_found_from_either_end():
    forward = {"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}
    backward = {"a": {"c"}, "c": {"b"}, "b": {"a"}, "d": set()}
    assert cycles(forward) == cycles(backward) == [["a", "b", "c"]]
    assert cycles({"a": {"b"}, "b": set()}) == []


def test_garbled_module_fails():
    with pytest.raises(ImportGraphError, match=r"cut\.py can't be parsed"):
        graph(CASES / "import_garbled", "broken")


def test_import_of_a_missing_module_fails():
    with pytest.raises(ImportGraphError, match="lost.found imports lost.gone, which is no module of lost"):
        graph(CASES / "import_missing", "lost")


def test_folder_without_the_package_fails(tmp_path):
    with pytest.raises(ImportGraphError, match="is not a package"):
        graph(tmp_path, "legrid")
