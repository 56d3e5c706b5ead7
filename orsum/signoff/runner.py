"""Running the sign-off tools the same way every time, and checking a GDS input before any tool sees it.

Facts relied on (tool facts, Magic DRC): Magic needs PDK_ROOT exported (its sky130A magicrc falls back to
a home-folder path otherwise) and a HOME (it segfaults with HOME unset; an empty directory is fine), and
it must run with stdin closed (after a script error it waits on stdin). Every tool here runs with stdin
from /dev/null, its whole output kept in a log file next to its report.

A hung tool must still end as a failure. Limits are set by count where a tool offers one (project rules),
but no count the wrappers can set bounds a hang of Magic, KLayout, Netgen or ngspice, so every run has a
wall-clock hang guard: DEFAULT_HANG_GUARD_S unless the caller passes `hang_guard_s`. The default is far
above any passing run (the spine's whole sign-off took about 10 s when measured), so no result depends
on machine speed; a run that hits it is stopped, with every process it started, and fails.

The GDS check reads the file with gdstk, independently of the tool: the file must exist, be non-empty,
parse, hold the named cell, and the cell must hold shapes or instances (an empty cell is reported clean
by both DRC tools).
"""
from __future__ import annotations

import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass
from pathlib import Path

import gdstk

from orsum.pdk.sky130 import KitError, pdk_root
from orsum.signoff.verdict import OK, SignoffError, Term, Verdict


@dataclass(frozen=True)
class ToolRun:
    argv: tuple[str, ...]
    returncode: int | None     # None when the hang guard stopped it
    output: str                # stdout and stderr, interleaved
    log: Path

    @property
    def crashed(self) -> bool:
        # A signal ends the process with a negative code in Python (a shell shows 128+N, e.g. 139).
        return self.returncode is not None and (self.returncode < 0 or self.returncode >= 128)


def find_tool(name: str) -> str | None:
    return shutil.which(name)


def tool_env(run_dir: Path) -> dict[str, str]:
    """Environment for a tool run: PDK_ROOT exported, HOME set (an empty folder in run_dir if unset).

    Raises KitError when the kit cannot be found (callers turn that into a failing term).
    """
    env = os.environ.copy()
    env["PDK_ROOT"] = str(pdk_root().parent)
    if not env.get("HOME"):
        home = run_dir / "home"
        home.mkdir(parents=True, exist_ok=True)
        env["HOME"] = str(home)
    return env


# Wall-clock hang guard of one tool run (see the module text): 20 min, where the spine's whole sign-off
# took about 10 s; a test passes a short guard to a wrapper instead. ngspice's own iteration limits
# bound its solver, not a process that stops answering, so its runs get the same guard.
DEFAULT_HANG_GUARD_S = 1200.0
# After the guard stops a run, how long to wait for the rest of its output.
_DRAIN_S = 5.0


def _stop_group(proc: subprocess.Popen) -> None:
    # The tool runs in a process group of its own, so a shell wrapper's children go with it.
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def run_tool(argv: list[str], cwd: Path, env: dict[str, str], log: Path,
             hang_guard_s: float | None = None) -> ToolRun:
    """Run a tool with stdin closed and its output kept; `hang_guard_s=None` means DEFAULT_HANG_GUARD_S.

    A run stopped by the guard has returncode None, which every wrapper turns into a failing term."""
    guard = DEFAULT_HANG_GUARD_S if hang_guard_s is None else float(hang_guard_s)
    if not guard > 0:
        raise SignoffError(f"hang guard {hang_guard_s!r}: give a positive number of seconds")
    cwd.mkdir(parents=True, exist_ok=True)
    proc = subprocess.Popen(argv, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, start_new_session=True)
    code: int | None
    try:
        raw, _ = proc.communicate(timeout=guard)
        code = proc.returncode
        tail = ""
        _stop_group(proc)       # anything the tool left running in its group ends with it
    except subprocess.TimeoutExpired:
        _stop_group(proc)
        try:
            raw, _ = proc.communicate(timeout=_DRAIN_S)
        except subprocess.TimeoutExpired:
            # A process outside the group still holds the output pipe: give up on the rest of it.
            if proc.stdout is not None:
                proc.stdout.close()
            proc.kill()
            proc.wait()
            raw = b""
        code = None
        tail = f"\n[stopped by hang guard {guard:g} s]\n"
    except BaseException:
        # Interrupted (Ctrl-C, an error in the caller's thread): leave no tool running behind.
        _stop_group(proc)
        proc.wait()
        raise
    out = (raw or b"").decode("utf-8", errors="replace") + tail
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"$ {' '.join(argv)}\n[cwd {cwd}]\n{out}\n[exit {code}]\n")
    return ToolRun(argv=tuple(argv), returncode=code, output=out, log=log)


def kit_path(getter) -> tuple[Path | None, str]:
    """Call a kit path helper (magicrc, netgen_setup, ...); return (path, "ok") or (None, reason)."""
    try:
        return getter(), OK
    except KitError as exc:
        return None, f"kit: {exc}"


def locate_tool(name: str, kit_getter, terms: dict, messages: list[str]) -> tuple[str | None, Path | None]:
    """The tool on PATH and the kit file it needs, each recorded as a term (a missing one fails it)."""
    exe = find_tool(name)
    terms["tool_found"] = exe is not None
    if exe is None:
        messages.append(f"{name} not found on PATH")
    path, terms["kit"] = kit_path(kit_getter)
    return exe, path


def gds_input_terms(gds: Path, cell: str, terms: dict) -> bool:
    """Record the GDS pre-check (file readable, cell present with shapes); True when both pass."""
    terms["input_gds"], terms["cell_in_gds"] = check_gds(gds, cell)
    return terms["input_gds"] == OK and terms["cell_in_gds"] == OK


def check_cell_name(cell: str) -> None:
    # Cell names go into Tcl, SPICE and command lines: keep to the characters every tool reads plainly.
    if not cell or not all(c.isalnum() or c in "_-" for c in cell):
        raise SignoffError(f"cell name {cell!r}: use letters, digits, '_' and '-' only")


def check_gds(gds: Path, cell: str) -> tuple[str, str]:
    """(input_gds, cell_in_gds) terms: "ok" each, or the reason it fails."""
    gds = Path(gds)
    if not gds.is_file():
        return f"no GDS file {gds}", "not checked: no GDS file"
    if gds.stat().st_size == 0:
        return f"GDS file {gds} is empty (0 bytes)", "not checked: empty file"
    try:
        lib = gdstk.read_gds(str(gds))
    except Exception as exc:  # gdstk raises plain RuntimeError on garbled input
        return f"GDS file {gds} does not parse: {exc}", "not checked: file does not parse"
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        return OK, f"cell {cell!r} not in {gds} (cells: {sorted(cells)[:10]})"
    found = cells[cell]
    if not (found.polygons or found.paths or found.references):
        return OK, f"cell {cell!r} in {gds} holds no shapes or instances"
    return OK, OK


def remove_old(*paths: Path) -> None:
    """Delete the reports a run is about to write, so an old report is never read as a new one.

    Only the named files are removed (never a folder), so a wrong run folder cannot lose other work.
    """
    for path in paths:
        Path(path).unlink(missing_ok=True)


def verdict_path(run_dir: Path, verdict_tool: str, cell: str) -> Path:
    return Path(run_dir) / f"{cell}.{verdict_tool}.verdict.json"


def record(verdict: Verdict, run_dir: Path) -> Verdict:
    """Write the verdict as JSON beside the tool's report (a sign-off record), then return it."""
    verdict.write(verdict_path(run_dir, verdict.tool, verdict.cell))
    return verdict


_MAGIC_STATUS_RE = re.compile(r"^ORSUM_STATUS (\d+) (.*)$", re.M)


def magic_status(run: ToolRun, stage: str | None = None) -> tuple[int | None, Term, list[str]]:
    """The status our Magic scripts print (`ORSUM_STATUS n text`, last one wins) and the exit_status term.

    Magic exits 0 even when a script fails (tool facts), so the script states its own status and exits
    with it; a crash, a missing status or a return code that differs from it fails the term."""
    statuses = _MAGIC_STATUS_RE.findall(run.output)
    status = int(statuses[-1][0]) if statuses else None
    where = f" in stage {stage}" if stage else ""
    if run.returncode is None:
        term: Term = "stopped by the hang guard"
    elif run.crashed:
        term = f"magic crashed (return code {run.returncode}){where}"
    elif status is None:
        term = f"script ended without a status (return code {run.returncode})"
    elif run.returncode != status:
        term = f"return code {run.returncode} differs from script status {status}"
    else:
        term = status
    messages = [f"script: {statuses[-1][1]}"] if statuses else []
    return status, term, messages
