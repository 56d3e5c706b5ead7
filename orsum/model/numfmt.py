"""Number formatting for the model's printed text: a value that rounds to zero prints without a minus sign.

Python formats -0.0, and any small negative value rounded to zero, as '-0', '-0.00' or '-0.0e+00'; a table
that prints '-0.00' beside '0.00' shows a sign that is not there. fmt() formats as format() does and, when
the printed digits are all zero, formats the magnitude instead (same width, precision and '+' sign).
"""
from __future__ import annotations

import re

_NEGATIVE_ZERO = re.compile(r"\s*-[0.]*(?:[eE][+-]?\d+)?%?\s*")


def fmt(value: float, spec: str = "") -> str:
    """format(value, spec), with a negative zero printed as zero ('+0.00' where the spec asks for a sign)."""
    text = format(value, spec)
    if _NEGATIVE_ZERO.fullmatch(text):
        return format(abs(value), spec)
    return text
