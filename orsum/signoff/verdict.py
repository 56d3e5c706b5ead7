"""One verdict record for every sign-off tool (Magic DRC, KLayout DRC, Magic extraction, Netgen LVS).

A verdict carries every term it was judged on, so a failure says which check failed and why. Each term
is one of:
  bool  -> passes only when True;
  int   -> a count of violations, passes only when 0 (a count of -1 or more than 0 fails);
  str   -> "ok" passes; any other text is the reason the term failed or could not be decided.
`passed` is True only if the record holds at least one term and every term passes: an empty record is
never a pass (a check that did not run is a failure, as the project's rules for honest checks require).

Errors in running a tool (missing tool, missing input, missing report, crash, unparsed report) are
reported as failing terms with the reason in `messages`; wrong use of the API (bad arguments) raises
SignoffError. Nothing in this module turns an error into a pass.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping, Union

from orsum.views.atomic import write_atomic

Term = Union[bool, int, str]

OK = "ok"


class SignoffError(RuntimeError):
    """A sign-off step could not produce a trustworthy result; never treated as a pass."""


def term_passes(value: Term) -> bool:
    # bool is a subclass of int: test it first, or True would read as a count of 1.
    if isinstance(value, bool):
        return value
    if isinstance(value, int):
        return value == 0
    if isinstance(value, str):
        return value == OK
    raise SignoffError(f"term value {value!r} is not bool, int or str")


@dataclass(frozen=True)
class Verdict:
    tool: str
    cell: str
    passed: bool
    terms: dict[str, Term]
    messages: list[str] = field(default_factory=list)
    report: Path = Path()

    def __post_init__(self) -> None:
        computed = bool(self.terms) and all(term_passes(v) for v in self.terms.values())
        if self.passed != computed:
            raise SignoffError(f"{self.tool}/{self.cell}: passed={self.passed} disagrees with its terms "
                               f"{self.terms}")

    @classmethod
    def build(cls, tool: str, cell: str, terms: Mapping[str, Term], messages: list[str] | None = None,
              report: Path | str = Path()) -> "Verdict":
        terms = dict(terms)
        passed = bool(terms) and all(term_passes(v) for v in terms.values())
        msgs = list(messages or [])
        if not terms:
            msgs.append("no term was judged: an empty verdict fails")
        return cls(tool=tool, cell=cell, passed=passed, terms=terms, messages=msgs, report=Path(report))

    def failed_terms(self) -> list[str]:
        return [k for k, v in self.terms.items() if not term_passes(v)]

    def summary(self) -> str:
        state = "PASS" if self.passed else "FAIL"
        bad = self.failed_terms()
        tail = f" failed terms: {', '.join(bad)}" if bad else ""
        return f"{self.tool} {self.cell}: {state}{tail} (report {self.report})"

    def to_json(self) -> str:
        return json.dumps({"tool": self.tool, "cell": self.cell, "passed": self.passed,
                           "terms": self.terms, "messages": self.messages, "report": str(self.report)},
                          indent=1, sort_keys=True)

    def write(self, path: Path | str) -> Path:
        return write_atomic(Path(path), self.to_json() + "\n")

    def require(self) -> "Verdict":
        """Raise SignoffError unless the verdict passed (for flows that must stop on a failure)."""
        if not self.passed:
            raise SignoffError(self.summary() + ("; " + "; ".join(self.messages) if self.messages else ""))
        return self
