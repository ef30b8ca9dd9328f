import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
KIT_DRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)
LAYERS = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2")


def write_gds(path, shapes, name="top"):
    """shapes: (layer, x1, y1, x2, y2) in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *box in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        assert match, f"unparsed line: {line!r}"
        values[match[1]] = int(match[2])
    return values


def expected(lu_b=0, **wide):
    values = {"lu_b_violations": lu_b}
    values.update({f"wide_space_{name}": wide.get(name, 0) for name in LAYERS})
    values["wide_space_violations"] = sum(wide.values())
    return values


# lu.b

def nplus_and_tie(gap):
    return [(ACTIV, 0, 0, 1, 1), (ACTIV, 1 + gap, 0, 2 + gap, 1), (PSD, 1 + gap, 0, 2 + gap, 1)]


@pytest.mark.parametrize("shapes, violations", [
    (nplus_and_tie(25), 1),
    (nplus_and_tie(15), 0),
    ([(ACTIV, 0, 0, 1, 1), (NWELL, -1, -1, 2, 2)], 0),
    ([(ACTIV, 0, 0, 1, 1)], 1),
    ([(ACTIV, 0, 0, 30, 1), (ACTIV, -2, 0, -1, 1), (PSD, -2, 0, -1, 1)], 1),
], ids=["far", "near", "nwell", "no_tie", "long_strip"])
def test_lu_b(tmp_path, shapes, violations):
    path = write_gds(tmp_path / "lu_b.gds", shapes)
    assert figures(path) == expected(lu_b=violations)


# wide-line spacing

def wide_line(layer, width, gap, run, neighbour=0.16):
    return [(layer, 0, 0, width, run), (layer, width + gap, 0, width + gap + neighbour, run)]


@pytest.mark.parametrize("shapes, layer, violations", [
    (wide_line(METAL1, 0.5, 0.20, 2), "metal1", 1),
    (wide_line(METAL1, 0.5, 0.23, 2), "metal1", 0),
    (wide_line(METAL1, 0.5, 0.20, 0.9), "metal1", 0),
    (wide_line(METAL1, 0.3, 0.20, 2), "metal1", 0),
    (wide_line(METAL2, 0.5, 0.22, 2, neighbour=0.2), "metal2", 1),
    (wide_line(METAL2, 0.5, 0.24, 2, neighbour=0.2), "metal2", 0),
    (wide_line(METAL3, 12, 0.5, 12, neighbour=12), "metal3", 1),
    (wide_line(METAL3, 12, 0.6, 12, neighbour=12), "metal3", 0),
    (wide_line(TOPMETAL2, 6, 4, 60, neighbour=2), "topmetal2", 1),
    (wide_line(TOPMETAL2, 6, 5, 60, neighbour=2), "topmetal2", 0),
], ids=["m1_fail", "m1_pass", "m1_short_run", "m1_narrow", "m2_fail", "m2_pass",
        "m3_10um_fail", "m3_10um_pass", "tm2_fail", "tm2_pass"])
def test_wide_space(tmp_path, shapes, layer, violations):
    path = write_gds(tmp_path / "wide.gds", shapes)
    assert figures(path) == expected(**{layer: violations})


def test_notch_in_one_polygon(tmp_path):
    shapes = [(METAL1, 0, 0, 0.5, 3), (METAL1, 0.5, 2.84, 0.7, 3), (METAL1, 0.7, 0, 0.86, 3)]
    path = write_gds(tmp_path / "notch.gds", shapes)
    assert figures(path) == expected(metal1=1)


def test_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    line = layout.create_cell("line")
    line.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 0.5, 2))
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(0.7, 0)))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))
    assert figures(path) == expected(metal1=1)


# bad input

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0 and "=" not in result.stdout


def test_garbled_file(tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    header = tmp_path / "header.gds"
    header.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)))
    for path in (text, header):
        result = run(path)
        assert result.returncode != 0 and "=" not in result.stdout, path.name


def test_no_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    result = run(path)
    assert result.returncode != 0 and "=" not in result.stdout


def test_empty_cell(tmp_path):
    path = write_gds(tmp_path / "blank.gds", [])
    result = run(path)
    assert result.returncode != 0 and "=" not in result.stdout


def test_top_cell(tmp_path):
    path = write_gds(tmp_path / "named.gds", wide_line(METAL1, 0.5, 0.20, 2), name="kunra_input")
    assert run(path, "kunra_input").stdout.splitlines()[0] == "lu_b_violations = 0"
    result = run(path, "nokit")
    assert result.returncode != 0 and "=" not in result.stdout


def test_several_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 500, 500))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    result = run(path)
    assert result.returncode != 0 and "=" not in result.stdout
    assert run(path, "second").returncode == 0


# values against the kit's deck

def test_values_match_kit():
    spec = importlib.util.spec_from_file_location("rules", SCRIPT)
    rules = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(rules)

    values = json.loads((KIT_DRC / "rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    assert rules.LU_B == values["LU_b"]
    for name, limits in rules.WIDE_SPACE.items():
        keys = {"metal1": ["M1_e", "M1_f"], "topmetal2": ["TM2_bR"]}.get(name, ["Mn_e", "Mn_f"])
        assert len(limits) == len(keys), name
        for (width, run, space), key in zip(limits, keys):
            assert (width, run, space) == (values[f"{key}_w"], values[f"{key}_cr"], values[key]), key

    text = (KIT_DRC / "rule_decks/layers_def.drc").read_text()
    kit_layers = {name: (int(layer), int(datatype)) for name, layer, datatype in
                  re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.M)}
    assert kit_layers["activ_drw"] == rules.ACTIV
    assert kit_layers["nsd_block"] == rules.NSD_BLOCK
    assert kit_layers["psd_drw"] == rules.PSD
    assert kit_layers["nwell_drw"] == rules.NWELL
    assert kit_layers["pwell_block"] == rules.PWELL_BLOCK
    assert kit_layers["digisub_drw"] == rules.DIGISUB
    assert kit_layers["ind_drw"] == rules.IND
    for name, layer in rules.METALS.items():
        assert kit_layers[f"{name}_drw"] == layer, name
