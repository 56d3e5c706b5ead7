"""The registry of built inventory items: complete, and every 'built' claim points at something real."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from orsum.spec import unmet
from orsum.spec.registry import DEFAULT_REGISTRY, RegistryError, load_registry
from orsum.spec.specification import load_specification

SPEC = load_specification()
# The committed registry with every claim emptied: the cases below add their own claims to it, against a
# repository of their own in tmp_path, so they do not depend on what the project has built.
TEXT = re.sub(r"= \[[^\]]*\]", "= []", DEFAULT_REGISTRY.read_text(encoding="utf-8"))


def _repo(tmp_path: Path) -> Path:
    repo = tmp_path / "repo"
    (repo / "orsum" / "cells").mkdir(parents=True)
    (repo / "orsum" / "benches").mkdir(parents=True)
    (repo / "tests").mkdir()
    (repo / "orsum" / "cells" / "lfsr.py").write_text("def build_lfsr():\n    return 1\n")
    (repo / "orsum" / "benches" / "ac.py").write_text("def run():\n    pass\n")
    (repo / "tests" / "test_faults.py").write_text("def test_f4_spacing_cut_caught():\n    assert True\n")
    return repo


def _load(tmp_path, text, repo=None):
    reg = tmp_path / "built.toml"
    reg.write_text(text)
    return load_registry(SPEC, reg, repo if repo is not None else _repo(tmp_path))


def test_committed_registry_lists_every_inventory_item():
    items = load_registry(SPEC)
    got = {(i.kind, i.id) for i in items}
    inv = SPEC.inventory
    want = ({("cells", c) for c in inv.cells} | {("benches", b) for b in inv.benches}
            | {("proofs", p) for p in inv.proofs} | {("faults", f) for f in inv.faults})
    assert got == want


def test_true_claims_are_accepted_and_leave_the_unmet_list(tmp_path):
    text = (TEXT.replace('"LFSR" = []', '"LFSR" = ["orsum/cells/lfsr.py::build_lfsr"]')
            .replace('"AC gain and bandwidth" = []', '"AC gain and bandwidth" = ["orsum/benches/ac.py"]')
            .replace("F4 = []", 'F4 = ["tests/test_faults.py::test_f4_spacing_cut_caught"]'))
    items = _load(tmp_path, text)
    built = {i.id for i in items if i.built}
    assert built == {"LFSR", "AC gain and bandwidth", "F4"}
    lines, _ = unmet.unmet_list(SPEC, [], items)
    assert not any('"LFSR"' in x or '"AC gain and bandwidth"' in x or x.startswith("UNMET fault F4 ")
                   for x in lines)
    assert any(x.startswith("UNMET fault F3 ") for x in lines)


FALSE = {
    "file does not exist": ('"LFSR" = []', '"LFSR" = ["orsum/cells/no_such_cell.py"]'),
    "symbol not defined": ('"LFSR" = []', '"LFSR" = ["orsum/cells/lfsr.py::build_other"]'),
    "cell claimed by a test only": ('"LFSR" = []', '"LFSR" = ["tests/test_faults.py"]'),
    "bench claimed by a cell module": ('"noise" = []', '"noise" = ["orsum/cells/lfsr.py"]'),
    "fault claimed by a file without test": ("F4 = []", 'F4 = ["tests/test_faults.py"]'),
    "fault test function missing": ("F4 = []", 'F4 = ["tests/test_faults.py::test_f4_missing"]'),
    "proof claimed by a bench": ('"5.1" = []', '"5.1" = ["orsum/benches/ac.py::run"]'),
    "path outside repository": ('"LFSR" = []', '"LFSR" = ["../outside.py"]'),
    "absolute path": ('"LFSR" = []', '"LFSR" = ["/etc/hostname"]'),
    "not a list": ('"LFSR" = []', '"LFSR" = "orsum/cells/lfsr.py"'),
    "empty entry": ('"LFSR" = []', '"LFSR" = [""]'),
}


@pytest.mark.parametrize("name", sorted(FALSE))
def test_false_claim_fails(tmp_path, name):
    old, new = FALSE[name]
    assert TEXT.count(old) == 1
    with pytest.raises(RegistryError):
        _load(tmp_path, TEXT.replace(old, new))


def test_missing_item_fails(tmp_path):
    with pytest.raises(RegistryError, match="does not list 'LFSR'"):
        _load(tmp_path, TEXT.replace('"LFSR" = []\n', ""))


def test_unknown_item_fails(tmp_path):
    with pytest.raises(RegistryError, match="does not have"):
        _load(tmp_path, TEXT.replace('"LFSR" = []', '"LFSR" = []\n"PLL" = []'))


def test_missing_table_fails(tmp_path):
    with pytest.raises(RegistryError, match=r"\[faults\] is missing"):
        _load(tmp_path, TEXT.split("[faults]")[0])


@pytest.mark.parametrize("text", ("", "[cells\n", "cells = 3\n"))
def test_garbled_registry_fails(tmp_path, text):
    with pytest.raises(RegistryError):
        _load(tmp_path, text)


def test_missing_registry_fails(tmp_path):
    with pytest.raises(RegistryError, match="missing"):
        load_registry(SPEC, tmp_path / "none.toml")
