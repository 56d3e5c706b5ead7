"""The generator's views: LEF read back by KLayout against the GDS, committed views current, atomic writes,
and cell parameters rejected by name.

The flow tests read build/spine/ as `make run` leaves it (views, sign-off); a missing file fails them.
"""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from orsum.cells.spine import PORTS, SpineCell
from orsum.devices.mim import MimCap
from orsum.devices.params import ParameterError, from_mapping
from orsum.devices.resistor import PolyResistor
from orsum.pdk import layers as R
from orsum.pdk.sky130 import kit_file
from orsum.views import generate
from orsum.views.atomic import write_all_atomic, write_atomic

REPO = Path(__file__).resolve().parents[1]
BUILD = REPO / "build" / "spine"
COMMITTED = REPO / "views" / "spine"
TECH_LEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


def built(name: str) -> Path:
    path = BUILD / name
    assert path.is_file(), f"{path} missing: run `make run` before the tests"
    return path


# ------------------------------------------------------------------------------------------ LEF vs GDS
def gds_pins(path: Path) -> tuple[tuple[float, ...], dict[str, set[tuple[str, tuple[float, ...]]]]]:
    """prBoundary and {port: {(metal, rect)}} of the flat cell: a pin is a pin-purpose rectangle under a
    label-purpose text of the same metal."""
    lib = gdstk.read_gds(str(path))
    (cell,) = lib.top_level()
    bnd = cell.get_polygons(layer=R.LAYERS["prBoundary"].layer, datatype=R.LAYERS["prBoundary"].datatype)
    assert len(bnd) == 1
    (x0, y0), (x1, y1) = bnd[0].bounding_box()
    pins: dict[str, set] = {}
    for metal in ("li1", "met1", "met2", "met3", "met4"):
        pin, label = R.pin_layer(metal), R.label_layer(metal)
        rects = [p.bounding_box() for p in cell.get_polygons(layer=pin.layer, datatype=pin.datatype)]
        for lb in cell.labels:
            if (lb.layer, lb.texttype) != (label.layer, label.datatype):
                continue
            for (a, b_), (c, d) in rects:
                if a <= lb.origin[0] <= c and b_ <= lb.origin[1] <= d:
                    pins.setdefault(lb.text, set()).add((metal, tuple(round(v, 3) for v in (a, b_, c, d))))
    return tuple(round(v, 3) for v in (x0, y0, x1, y1)), pins


def lef_pins(lef: Path, tmp: Path) -> tuple[tuple[float, ...], dict[str, set[tuple[str, tuple[float, ...]]]]]:
    """Read the LEF with KLayout and the kit's technology LEF (copied to a *.lef name KLayout recognises)."""
    import klayout.db as db

    tech = tmp / "tech.lef"
    shutil.copyfile(kit_file(TECH_LEF), tech)
    ly = db.Layout()
    opt = db.LoadLayoutOptions()
    ly.read(str(tech), opt)
    ly.read(str(lef), opt)
    cells = [c for c in ly.each_cell() if c.name == "spine"]
    assert len(cells) == 1, "KLayout found no macro spine in the LEF"
    cell = cells[0]
    dbu = ly.dbu
    outline, pins = None, {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        name = info.name or ""
        shapes = list(cell.shapes(li).each())
        if name == "OUTLINE":
            (box,) = [s.box for s in shapes]
            outline = tuple(round(v * dbu, 3) for v in (box.left, box.bottom, box.right, box.top))
        elif name.endswith(".PIN"):
            metal = name.split(".")[0]
            boxes = [s.box for s in shapes if s.is_box()]
            labels = [s for s in cell.shapes(ly.find_layer(metal + ".LABEL")).each()] if ly.find_layer(metal + ".LABEL") is not None else []
            for t in labels:
                x, y = t.text_trans.disp.x, t.text_trans.disp.y
                for b in boxes:
                    if b.left <= x <= b.right and b.bottom <= y <= b.top:
                        pins.setdefault(t.text_string, set()).add(
                            (metal, tuple(round(v * dbu, 3) for v in (b.left, b.bottom, b.right, b.top))))
    assert outline is not None, "the LEF macro has no SIZE/outline"
    return outline, pins


@pytest.mark.flow
def test_lef_reads_back_in_klayout_with_the_gds_size_and_pins(tmp_path):
    g_box, g_pins = gds_pins(built("spine.gds"))
    l_box, l_pins = lef_pins(built("spine.lef"), tmp_path)
    assert l_box == g_box and g_box[:2] == (0.0, 0.0)
    assert sorted(l_pins) == sorted(PORTS) == sorted(g_pins)
    for port in PORTS:
        assert l_pins[port] == g_pins[port], port


def test_lef_port_order_and_kinds():
    text = built("spine.lef").read_text()
    order = [line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN ")]
    assert order == list(PORTS)
    assert "USE POWER" in text.split("PIN VDD")[1].split("END VDD")[0]
    assert "USE GROUND" in text.split("PIN VSS")[1].split("END VSS")[0]


# ------------------------------------------------------------------------------------------ committed views
# The specification, section 6: the schematic SPICE, the LEF and the datasheet are committed; every
# extraction output (the LVS-extracted netlist included) is regenerated and never committed.
def test_committed_views_are_the_generated_ones():
    assert sorted(p.name for p in COMMITTED.iterdir()) == ["spine.lef", "spine.spice"]
    for name in ("spine.spice", "spine.lef"):
        assert (COMMITTED / name).read_text() == built(name).read_text(), (
            f"views/spine/{name} differs from the build: run `make publish` and commit")
    tracked = subprocess.run(["git", "-C", str(REPO), "ls-files"], capture_output=True, text=True, check=True)
    extracted = [f for f in tracked.stdout.splitlines()
                 if f.endswith((".lvs.spice", ".pex_c.spice", ".pex_rc.spice", ".ext", ".spef", ".gds"))]
    assert not extracted, f"extraction output or GDS is committed: {extracted}"


def test_section_6_names_the_committed_views():
    text = (REPO / "docs" / "specification.md").read_text()
    assert "- Views committed: the schematic SPICE, LEF, datasheet. GDS and every extraction output (the\n" \
           "  LVS-extracted and parasitic netlists included) are regenerated on every run, never committed." in text


def test_schematic_view_is_the_dataclass_netlist():
    assert built("spine.spice").read_text() == SpineCell().spice()


# ------------------------------------------------------------------------------------------ atomic writes
def test_a_failed_generation_leaves_the_old_views(tmp_path, monkeypatch):
    out = tmp_path / "spine"
    assert generate.main(["--cell", "spine", "--out", str(out)]) == 0
    before = {p.name: p.read_bytes() for p in out.iterdir()}

    def broken(name):
        def draw(cell):
            raise RuntimeError("layout generator failed half way")
        return draw

    monkeypatch.setattr(generate, "layout_by_name", broken)
    with pytest.raises(RuntimeError):
        generate.main(["--cell", "spine", "--out", str(out)])
    assert {p.name: p.read_bytes() for p in out.iterdir()} == before      # no temp file, nothing changed


def test_write_atomic_error_leaves_no_partial_file(tmp_path):
    target = tmp_path / "v.spice"
    write_atomic(target, "old\n")
    with pytest.raises(TypeError):
        write_atomic(target, 12345)            # not str or bytes: fails inside the write
    assert target.read_text() == "old\n" and sorted(p.name for p in tmp_path.iterdir()) == ["v.spice"]


def test_write_all_renders_before_writing(tmp_path):
    paths = write_all_atomic({tmp_path / "a": "1", tmp_path / "b": b"2"})
    assert [p.read_bytes() for p in paths] == [b"1", b"2"]


# ------------------------------------------------------------------------------------------ parameters
def test_spine_rejects_an_averaging_capacitor_under_100_fF():
    with pytest.raises(ParameterError, match=r"^SpineCell\.cap:"):
        SpineCell(cap=MimCap("C", 6.0, 6.0))                      # 2 fF/um^2 * 6.15^2 = 76 fF
    SpineCell(cap=MimCap("C", 7.0, 7.0))                          # 102 fF: allowed


@pytest.mark.parametrize("kwargs,field", [({"w_um": 0.5}, "w_um"), ({"l_um": 10.003}, "l_um"), ({"l_um": 0.505}, "l_um")])
def test_poly_resistor_rejects_by_field(kwargs, field):
    args = {"name": "R", "w_um": 0.69, "l_um": 10.0, **kwargs}
    with pytest.raises(ParameterError, match=rf"\.{field}:"):
        PolyResistor(**args)


def test_unknown_field_is_named():
    with pytest.raises(ParameterError, match=r"SpineCell\.tial:"):
        from_mapping(SpineCell, {"tial": None})
