"""Facts about the sky130A kit that every other module reads from here, each with where it was read.

Nothing in this file is a specification limit: limits live only in the specification.
"""
from __future__ import annotations

import os
from pathlib import Path

PROCESS = "sky130A"

# Manufacturing grid: sky130A.tech (Magic) and the KLayout deck's offgrid rule both use 5 nm.
GRID_UM = 0.005

# Device model names (sky130_fd_pr), as the combined ngspice library and Netgen's setup name them.
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Smallest drawn sizes of the 1.8 V devices (kit design rules: poly.2 gate length 0.15 um; difftap.2
# transistor width 0.42 um) and of the MIM capacitor (capm.1: 1.0 um; models bin from 1 um).
MOSFET_MIN_L_UM = 0.15
MOSFET_MIN_W_UM = 0.42
MIM_MIN_SIDE_UM = 1.0
# Area capacitance of cap_mim_m3_1 at nominal corner: 2.00 fF/um^2 over (W + 0.15)(L + 0.15)
# (combined/continuous/models_capacitors.spice, sw_cap_mim_ca and sw_cap_mim_dw; tool facts, ngspice).
MIM_FF_PER_UM2 = 2.00
MIM_DW_UM = 0.15

# LVS of fingered MOSFETs: the kit's Netgen setup (sky130A_setup.tcl) deletes nf and merges parallel
# MOSFETs with `property parallel {w add}`, so nf fingers of W/nf drawn in the layout match one
# schematic instance with W = total width and nf = fingers (the Mosfet.spice convention); a per-finger W
# fails on property W. Measured with Netgen 1.5.321 and pinned in tests/test_devices_layout.py.
NETGEN_SCHEMATIC_W_IS_TOTAL = True


class KitError(RuntimeError):
    """The process kit (or one of its files) is not where the project expects it."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; the sky130A kit is looked up under $PDK_ROOT/sky130A")
    path = Path(root) / PROCESS
    if not path.is_dir():
        raise KitError(f"no {PROCESS} kit under PDK_ROOT={root}")
    return path


def kit_file(relative: str) -> Path:
    """A file of the kit, which must exist (a missing kit file is an error, never a silent skip)."""
    path = pdk_root() / relative
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


# The model libraries of the specification, section 4, inside the kit: every figure is judged on the
# combined library (it also loads ~3.7x faster; tool facts, ngspice); the offset Monte Carlo rows are also
# run on the original micro-binned library and printed beside. A test holds both equal to the specification.
JUDGED_LIBRARY = "libs.tech/combined/sky130.lib.spice"
BESIDE_LIBRARY = "libs.tech/ngspice/sky130.lib.spice"


def model_library(relative: str = JUDGED_LIBRARY) -> Path:
    return kit_file(relative)


def magicrc() -> Path:
    return kit_file("libs.tech/magic/sky130A.magicrc")


def netgen_setup() -> Path:
    return kit_file("libs.tech/netgen/sky130A_setup.tcl")


def klayout_drc_deck() -> Path:
    return kit_file("libs.tech/klayout/drc/sky130A_mr.drc")


def mim_capacitance_fF(w_um: float, l_um: float) -> float:
    return MIM_FF_PER_UM2 * (w_um + MIM_DW_UM) * (l_um + MIM_DW_UM)
