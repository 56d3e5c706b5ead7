"""The registry of what is built: for each inventory item of the specification (sections 9 and 7), the
files that build it, read from the human-edited orsum/spec/built.toml.

Every inventory item must appear (an empty list means not built); an item the specification does not
have is an error. A claim must point at something that exists, of the right kind:
- cells: a generator module orsum/cells/<name>.py;
- benches: a file under orsum/benches/;
- proofs and faults: a test function, written `tests/test_<x>.py::test_<name>`, defined in that file.
Any entry may add `path::symbol`, and the symbol must be defined there. A false claim raises
RegistryError. What the registry cannot show (that a cell is laid out and signed off, that a test
passes) is left to DRC/LVS and the test run; the registry only proves the claimed files exist.
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from orsum.spec.specification import REPO_ROOT, Specification

DEFAULT_REGISTRY = REPO_ROOT / "orsum" / "spec" / "built.toml"
KINDS = ("cells", "benches", "proofs", "faults")


class RegistryError(RuntimeError):
    """The registry is unreadable, incomplete, or claims something that does not exist."""


@dataclass(frozen=True)
class Item:
    kind: str            # cells | benches | proofs | faults
    id: str              # name (cells, benches) or id (proofs 5.n, faults F1..)
    title: str
    built_by: tuple[str, ...]

    @property
    def built(self) -> bool:
        return bool(self.built_by)


def _defines(path: Path, symbol: str) -> bool:
    text = path.read_text(encoding="utf-8", errors="replace")
    pat = rf"^\s*(?:async\s+def|def|class)\s+{re.escape(symbol)}\b|^{re.escape(symbol)}\s*[:=]"
    return re.search(pat, text, re.M) is not None


def _verify(kind: str, item: str, entries: list[str], repo: Path) -> None:
    where = f"registry [{kind}] {item!r}"
    kinds_ok = False
    for entry in entries:
        if not isinstance(entry, str) or not entry.strip():
            raise RegistryError(f"{where}: entry {entry!r} is not a path")
        rel, _, symbol = entry.partition("::")
        p = Path(rel)
        if p.is_absolute() or ".." in p.parts:
            raise RegistryError(f"{where}: {rel!r} must be a path inside the repository")
        full = repo / p
        if not full.is_file():
            raise RegistryError(f"{where}: claims {rel!r}, which does not exist")
        if symbol and not _defines(full, symbol):
            raise RegistryError(f"{where}: {rel!r} defines no {symbol!r}")
        parts = p.parts
        if kind == "cells" and parts[:2] == ("orsum", "cells") and p.suffix == ".py" and p.name != "__init__.py":
            kinds_ok = True
        elif kind == "benches" and parts[:2] == ("orsum", "benches") and p.name != "__init__.py":
            kinds_ok = True
        elif (kind in ("proofs", "faults") and parts[0] == "tests" and p.name.startswith("test_")
              and p.suffix == ".py" and symbol.startswith("test")):
            kinds_ok = True
    if entries and not kinds_ok:
        need = {"cells": "a generator module orsum/cells/<name>.py",
                "benches": "a file under orsum/benches/",
                "proofs": "a test function tests/test_<x>.py::test_<name>",
                "faults": "a test function tests/test_<x>.py::test_<name>"}[kind]
        raise RegistryError(f"{where}: a built claim needs {need}; got {entries}")


def expected_items(spec: Specification) -> dict[str, dict[str, str]]:
    """kind -> {item id: title} from the specification's inventory."""
    proofs = {p.id: p.text for p in spec.proofs}
    faults = {f.id: f.name for f in spec.faults}
    inv = spec.inventory
    return {"cells": {c: c for c in inv.cells}, "benches": {b: b for b in inv.benches},
            "proofs": {p: proofs[p] for p in inv.proofs}, "faults": {f: faults[f] for f in inv.faults}}


def load_registry(spec: Specification, path: Path | str | None = None, repo: Path | str | None = None
                  ) -> list[Item]:
    path = Path(path) if path is not None else DEFAULT_REGISTRY
    repo = Path(repo) if repo is not None else REPO_ROOT
    if not path.is_file():
        raise RegistryError(f"registry {path} is missing")
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise RegistryError(f"registry {path} is garbled: {exc}") from exc
    unknown = set(data) - set(KINDS)
    if unknown:
        raise RegistryError(f"registry {path}: unknown tables {sorted(unknown)} (known: {', '.join(KINDS)})")
    items: list[Item] = []
    for kind, expected in expected_items(spec).items():
        table = data.get(kind)
        if not isinstance(table, dict):
            raise RegistryError(f"registry {path}: table [{kind}] is missing")
        extra = set(table) - set(expected)
        if extra:
            raise RegistryError(f"registry {path}: [{kind}] lists {sorted(extra)}, which the specification's "
                                f"inventory does not have (it has {sorted(expected)})")
        for item, title in expected.items():
            if item not in table:
                raise RegistryError(f"registry {path}: [{kind}] does not list {item!r} "
                                    "(write it with an empty list when it is not built)")
            entries = table[item]
            if not isinstance(entries, list):
                raise RegistryError(f"registry {path}: [{kind}] {item!r} must be a list of paths")
            _verify(kind, item, entries, repo)
            items.append(Item(kind=kind, id=item, title=title, built_by=tuple(entries)))
    return items
