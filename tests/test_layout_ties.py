"""Substrate ties of the drawn gain2 (layout/gain2_core.py, built here into a temporary folder).

Rule LU.b of the kit (sg13g2_tech_default.json, LU_b = 20 um), read for every part of the N+ Activ
outside NWell: each point of it lies within 20 um of a p+ substrate tie (p+ Activ outside NWell).
The kit's KLayout deck takes an N+ Activ shape as met when any part of it is within reach, so a long
or tall device can pass there with its far end out of reach; this test measures each part.
Distances are Euclidean: the ties are grown by a 64-sided polygon inscribed in the 20 um circle.
"""

import math
import os
import pathlib
import shutil
import subprocess

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LU_B = 20.0
CELLS = ["gain2_caps", "sw_boot", "cmfb_g2", "ota_g2", "gain2_tg13", "gain2_tg43", "gain2_tg37",
         "gain2_tg21", "gain2_tg1", "gain2_ns24", "gain2_ns48", "gain2_ns1", "gain2"]


def build(script, out):
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE is not set: the layout script runs in the Python that has KLayout's module"
    subprocess.run([exe, str(script), str(out)], check=True, cwd=ROOT, capture_output=True, text=True)


def beyond(gds, name, reach=LU_B):
    """The parts of cell name's N+ Activ outside NWell farther than reach (um) from every tie."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    assert cell is not None, f"{gds} has no cell {name}"

    def layer(n, d):
        return db.Region(cell.begin_shapes_rec(ly.layer(n, d)))

    activ, psd, nsd_block, nwell, pwell_block = layer(1, 0), layer(14, 0), layer(7, 21), layer(31, 0), layer(46, 21)
    pwell = db.Region(cell.bbox().enlarged(1000, 1000)) - pwell_block - nwell
    nact = (activ - (psd + nsd_block)) & pwell
    ptap = activ & psd & pwell
    # every cell but the capacitor array has NMOS: reading none means the layers were misread
    assert name == "gain2_caps" or not nact.is_empty(), f"{name}: no N+ Activ read"
    r, n = reach / ly.dbu, 64
    circle = db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / n)), round(r * math.sin(2 * math.pi * k / n)))
                         for k in range(n)])
    return nact - ptap.merged().minkowski_sum(circle)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    build(ROOT / "layout" / "gain2_core.py", out)
    return out


@pytest.mark.parametrize("name", CELLS)
def test_every_part_of_n_activ_within_reach_of_a_tie(drawn, name):
    bad = beyond(drawn / f"{name}.gds", name)
    where = [(round(b.center().x * 0.001, 2), round(b.center().y * 0.001, 2)) for b in (p.bbox() for p in bad.each())]
    assert bad.is_empty(), f"{name}: {bad.count()} parts of N+ Activ beyond {LU_B} um of a tie, at {where[:5]}"


def test_the_check_finds_short_ties(tmp_path):
    # tests/cases/ties_short.patch (a deliberate test bug, applied to a copy) puts 1 um ties back at
    # the feet of the NMOS switch leaves' 24u fingers
    copy = tmp_path / "src"
    (copy / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "gain2_core.py", copy / "layout")
    subprocess.run(["git", "apply", str(ROOT / "tests" / "cases" / "ties_short.patch")], cwd=copy, check=True)
    build(copy / "layout" / "gain2_core.py", tmp_path / "out")
    for name in ("gain2_ns24", "gain2_ns48", "gain2"):
        assert not beyond(tmp_path / "out" / f"{name}.gds", name).is_empty(), name
