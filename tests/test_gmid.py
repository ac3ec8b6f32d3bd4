import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from scripts import gmid

KIT = os.environ.get("PDK_ROOT", "/opt/pdk")
LUT = ROOT / "scripts" / "lut"


def operating_point(folder, device, length, vgs, step=1e-3):
    name = gmid.DEVICES[device]
    sign = -1 if device == "pmos" else 1
    (folder / ".spiceinit").write_text((ROOT / "tests" / "cases" / "spiceinit").read_text().replace("$PDK_ROOT", KIT))
    (folder / "op.sp").write_text(f"""single device operating points
.lib {KIT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
xm1 d g 0 0 {name} w=10u l={length}u ng=1
vd d 0 {sign * 0.6}
vg g 0 {sign * vgs}
.control
foreach shift -1 0 1
  alter vg dc = {sign} * ({vgs} + $shift * {step / 2})
  op
  let current = {-sign} * i(vd)
  echo "point $shift $&current"
end
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    found = dict(re.findall(r"^point (\S+) (\S+)$", done.stdout, re.M))
    if done.returncode != 0 or len(found) != 3:
        raise AssertionError(f"ngspice gave no operating point ({done.returncode}):\n{done.stdout[-2000:]}\n"
                             f"{done.stderr[-2000:]}")
    low, center, high = (float(found[key]) for key in ("-1", "0", "1"))
    return center, (high - low) / step


# table against a second simulation

@pytest.mark.parametrize("device, length, vgs", [("nmos", 2.0, 0.5), ("nmos", 2.0, 0.7), ("nmos", 2.0, 1.2),
                                                 ("pmos", 1.0, 0.8)])
def test_table_matches_operating_point(tmp_path, device, length, vgs):
    table = gmid.load(device, "tt", 27)
    rows = np.isclose(table["l_um"], length) & np.isclose(table["vgs"], vgs)
    assert np.count_nonzero(rows) == 1
    current, gm = operating_point(tmp_path, device, length, vgs)
    assert current > 0 and gm > 0
    assert table["id_per_w"][rows][0] == pytest.approx(current / 10e-6, rel=0.01)
    assert table["gm_id"][rows][0] == pytest.approx(gm / current, rel=0.03)


QUANTITIES = ("ids", "gm", "gds", "vdss", "cgg", "cgsol", "cgdol", "fug")


def device_figures(folder, device, length, vgs):
    """The PSP instance's own operating-point figures at the table's bias."""
    name = gmid.DEVICES[device]
    sign = -1 if device == "pmos" else 1
    probes = [f"@n.xm1.n{name}[{quantity}]" for quantity in QUANTITIES]
    (folder / ".spiceinit").write_text((ROOT / "tests" / "cases" / "spiceinit").read_text().replace("$PDK_ROOT", KIT))
    (folder / "op.sp").write_text(f"""single device operating point
.lib {KIT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
xm1 d g 0 0 {name} w={gmid.WIDTH_UM}u l={length}u ng=1
vd d 0 {sign * gmid.VDS}
vg g 0 {sign * vgs}
.control
op
print {" ".join(probes)}
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    found = {}
    for quantity, probe in zip(QUANTITIES, probes):
        match = re.search(rf"^{re.escape(probe)} = (\S+)$", done.stdout, re.M)
        if match:
            found[quantity] = float(match[1])
    if done.returncode != 0 or len(found) != len(QUANTITIES):
        raise RuntimeError(f"ngspice gave no operating point ({done.returncode}):\n{done.stdout[-2000:]}\n"
                           f"{done.stderr[-2000:]}")
    return found


# PSP's fug is gm / (2 pi (cgg + cgsol + cgdol)), which the 1 MHz AC point of the table also measures; the
# intrinsic cgg alone leaves out the overlaps and overstates fT. Beside 2 ID / gm, the square-law saturation
# voltage, vdss comes out lower at all three rows: by 0.03 V (nmos, l=2u, gm/ID 8.4), 0.13 V (nmos, l=2u,
# gm/ID 3.5) and 0.04 V (pmos, l=1u, gm/ID 9.7). The headroom rows add 0.1 V to vdss, which covers that gap only
# away from strong inversion.
@pytest.mark.parametrize("device, length, vgs", [("nmos", 2.0, 0.8), ("nmos", 2.0, 1.2), ("pmos", 1.0, 0.8)])
def test_table_row_matches_the_device_figures(tmp_path, device, length, vgs):
    table = gmid.load(device, "tt", 27)
    rows = np.isclose(table["l_um"], length) & np.isclose(table["vgs"], vgs)
    assert np.count_nonzero(rows) == 1
    row = {column: table[column][rows][0] for column in gmid.COLUMNS}
    op = device_figures(tmp_path, device, length, vgs)
    gate = op["cgg"] + op["cgsol"] + op["cgdol"]
    assert row["id_per_w"] == pytest.approx(op["ids"] / (gmid.WIDTH_UM * 1e-6), rel=0.002)
    assert row["gm_id"] == pytest.approx(op["gm"] / op["ids"], rel=0.002)
    assert row["gm_gds"] == pytest.approx(op["gm"] / op["gds"], rel=0.002)
    assert row["vdsat"] == pytest.approx(op["vdss"], rel=0.002)
    assert op["fug"] == pytest.approx(op["gm"] / (2 * np.pi * gate), rel=0.002)
    assert row["ft_hz"] == pytest.approx(op["fug"], rel=0.02)
    assert row["ft_hz"] < 0.95 * op["gm"] / (2 * np.pi * op["cgg"])
    square_law = 2 * op["ids"] / op["gm"]
    assert square_law - 0.15 < row["vdsat"] < square_law


# lookup

@pytest.mark.parametrize("device, length", [("nmos", 2.0), ("pmos", 1.0), ("nmos", 0.45), ("pmos", 10.0)])
@pytest.mark.parametrize("targets", [(8.0, 16.0), (16.0, 8.0)])
def test_current_density_falls_as_gm_id_rises(device, length, targets):
    table = gmid.load(device, "tt", 27)
    first, second = (gmid.at_gm_id(table, length, target) for target in targets)
    weak, strong = (first, second) if targets[0] > targets[1] else (second, first)
    assert weak["gm_id"] > strong["gm_id"]
    assert weak["id_per_w"] < strong["id_per_w"]
    assert weak["vgs"] < strong["vgs"]
    for row in (first, second):
        assert set(row) >= {"id_per_w", "gm_gds", "ft_hz", "vdsat", "vgs"}
        assert all(np.isfinite(value) and value > 0 for value in row.values())


def test_lookup_lands_on_table_points():
    table = gmid.load("nmos", "tt", 27)
    rows = np.isclose(table["l_um"], 2.0) & np.isclose(table["vgs"], 0.8)
    row = gmid.at_gm_id(table, 2.0, table["gm_id"][rows][0])
    assert row["vgs"] == pytest.approx(0.8, abs=1e-6)
    for name in ("id_per_w", "gm_gds", "ft_hz", "vdsat"):
        assert row[name] == pytest.approx(table[name][rows][0], rel=1e-6)


def test_targets_at_and_past_the_table_ends():
    table = gmid.load("nmos", "tt", 27)
    rows = np.isclose(table["l_um"], 2.0)
    peak, floor = table["gm_id"][rows].max(), table["gm_id"][rows][np.argmax(table["vgs"][rows])]
    assert gmid.at_gm_id(table, 2.0, peak)["gm_id"] == peak
    assert gmid.at_gm_id(table, 2.0, floor)["gm_id"] == floor
    with pytest.raises(ValueError, match="outside"):
        gmid.at_gm_id(table, 2.0, peak * 1.001)
    with pytest.raises(ValueError, match="outside"):
        gmid.at_gm_id(table, 2.0, floor * 0.999)


@pytest.mark.parametrize("device, length", [("nmos", 3.0), ("nmos", 0.4), ("pmos", 0.45)])
def test_untabulated_length(device, length):
    with pytest.raises(ValueError, match="not tabulated"):
        gmid.at_gm_id(gmid.load(device, "tt", 27), length, 10.0)


@pytest.mark.parametrize("arguments", [("nmos", "sf", 27), ("nmos", "tt", 85), ("nfet", "tt", 27)])
def test_untabulated_table(arguments):
    with pytest.raises(ValueError, match="not tabulated"):
        gmid.load(*arguments)


# damaged tables

def test_missing_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.load("nmos", "tt", 27, folder=tmp_path)


def garble(lines, damage):
    header, columns, *rows = lines
    first, last = rows[0].split(","), rows[-1].split(",")
    return {
        "empty": [],
        "blank": [""],
        "no comment": [columns, *rows],
        "columns swapped": [header, columns.replace("gm_id,gm_gds", "gm_gds,gm_id"), *rows],
        "text value": [header, columns, ",".join(first[:2] + ["abc"] + first[3:]), *rows[1:]],
        "short row": [header, columns, ",".join(first[:-1]), *rows[1:]],
        "nan": [header, columns, *rows[:-1], ",".join(last[:-1] + ["nan"])],
        "zero current": [header, columns, ",".join(first[:2] + ["0"] + first[3:]), *rows[1:]],
        "one length only": [header, columns, *[row for row in rows if row.startswith("2,")]],
    }[damage]


@pytest.mark.parametrize("damage", ["empty", "blank", "no comment", "columns swapped", "text value", "short row",
                                    "nan", "zero current", "one length only"])
def test_garbled_table(tmp_path, damage):
    source = LUT / "nmos_tt_27.csv"
    shutil.copy(source, tmp_path / source.name)
    assert gmid.load("nmos", "tt", 27, folder=tmp_path)["id_per_w"].size > 0
    lines = garble(source.read_text().splitlines(), damage)
    (tmp_path / source.name).write_text("\n".join(lines) + ("\n" if lines else ""))
    with pytest.raises(ValueError):
        gmid.load("nmos", "tt", 27, folder=tmp_path)


def test_tables_are_small_and_marked():
    paths = sorted(LUT.glob("*.csv"))
    assert len(paths) == 18
    assert sum(path.stat().st_size for path in paths) < 500_000
    for path in paths:
        assert path.read_text().startswith("# generated by scripts/gmid.py")
