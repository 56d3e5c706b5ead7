"""GDS layer map and every design-rule number the layout generator uses, for sky130A.

Each rule carries its rule name and where it was read: "Magic" is the DRC section of the kit's Magic
technology file (libs.tech/magic, style drc(full)); "KLayout" is the kit's KLayout deck (sky130A_mr,
release 2024.2.11_01.09). Where the two decks express one rule differently (Magic checks contacts as
cut + enclosure regions), the value here is the drawn-cut figure that satisfies both; where they
disagree on a value (capm.11), the larger one is kept. Nothing here is a specification limit.
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Layer:
    name: str
    layer: int
    datatype: int

    @property
    def spec(self) -> tuple[int, int]:
        return (self.layer, self.datatype)


# Drawing purposes (tool facts, "Layers"; the Magic cifinput section reads the same numbers).
LAYERS: dict[str, Layer] = {layer.name: layer for layer in (
    Layer("nwell", 64, 20),
    Layer("dnwell", 64, 18),
    Layer("diff", 65, 20),
    Layer("tap", 65, 44),
    Layer("poly", 66, 20),
    Layer("licon", 66, 44),
    Layer("li1", 67, 20),
    Layer("mcon", 67, 44),
    Layer("met1", 68, 20),
    Layer("via", 68, 44),
    Layer("met2", 69, 20),
    Layer("via2", 69, 44),
    Layer("met3", 70, 20),
    Layer("via3", 70, 44),
    Layer("met4", 71, 20),
    Layer("via4", 71, 44),
    Layer("met5", 72, 20),
    Layer("capm", 89, 44),
    Layer("nsdm", 93, 44),
    Layer("psdm", 94, 20),
    Layer("npc", 95, 20),
    Layer("prBoundary", 235, 4),
    # Poly resistor markers (res_high_po): the kit's Magic cifinput reads xhrpoly from RPM 86/20 and
    # POLYRES 66/13 over poly with PSDM and NPC; its cifoutput writes the same layers.
    Layer("polyres", 66, 13),
    Layer("rpm", 86, 20),
)}

# Pin (xx/16) and label (xx/5) purposes of the routing layers. Text on the pin purpose, or text over a
# pin-purpose rectangle, becomes a port in Magic and KLayout (tool facts, "Ports").
PIN_PURPOSE = 16
LABEL_PURPOSE = 5
ROUTING_LAYERS = ("li1", "met1", "met2", "met3", "met4")


def pin_layer(metal: str) -> Layer:
    base = LAYERS[metal]
    if metal not in ROUTING_LAYERS:
        raise KeyError(f"{metal} has no pin purpose in this generator (routing layers: {ROUTING_LAYERS})")
    return Layer(f"{metal}.pin", base.layer, PIN_PURPOSE)


def label_layer(metal: str) -> Layer:
    base = LAYERS[metal]
    if metal not in ROUTING_LAYERS:
        raise KeyError(f"{metal} has no label purpose in this generator (routing layers: {ROUTING_LAYERS})")
    return Layer(f"{metal}.label", base.layer, LABEL_PURPOSE)


class Rule(float):
    """A rule value in um that remembers its rule name and where it was read."""

    name: str
    where: str

    def __new__(cls, value: float, name: str, where: str) -> "Rule":
        obj = super().__new__(cls, value)
        obj.name = name
        obj.where = where
        return obj

    def __repr__(self) -> str:
        return f"Rule({float(self)!r}, {self.name!r})"

    def __str__(self) -> str:
        return float.__repr__(self)


GRID = Rule(0.005, "x.1b", "Magic cifinput gridlimit 5 nm; KLayout OFFGRID section ongrid(0.005)")

# --- wells and diffusion ---------------------------------------------------------------------------
NWELL_W = Rule(0.84, "nwell.1", "Magic width allnwell 840; KLayout nwell.1")
NWELL_S = Rule(1.27, "nwell.2a", "Magic spacing allnwell 1270; KLayout nwell.2a")
DIFF_W = Rule(0.15, "difftap.1", "Magic width *ndiff.. 150 (diff/tap.1); KLayout difftap.1_a")
TAP_W = Rule(0.15, "difftap.1", "Magic width *nsd.. 150 (diff/tap.1); KLayout difftap.1_c")
FET_W = Rule(0.42, "difftap.2", "Magic edge4way transistor width 420 (diff/tap.2)")
DIFF_S = Rule(0.27, "difftap.3", "Magic spacing alldifflv 270 (diff/tap.3); KLayout difftap.3")
NWELL_ENC_PDIFF = Rule(0.18, "difftap.8", "Magic surround *pdiff allnwell 180 (diff/tap.8)")
NDIFF_NWELL_S = Rule(0.34, "difftap.9", "Magic spacing *ndiff allnwell 340 (diff/tap.9)")
NWELL_ENC_NTAP = Rule(0.18, "difftap.10", "Magic surround *nsd allnwell 180 (diff/tap.10)")
PTAP_NWELL_S = Rule(0.13, "difftap.11", "Magic spacing *psd allnwell 130 (diff/tap.11)")
TAP_AREA = Rule(0.07011, "nsd.10b", "Magic area *nsd/*psd 70110 (nsd.10b, psd.10b), um^2")

# --- implants --------------------------------------------------------------------------------------
SDM_W = Rule(0.38, "nsdm.2", "KLayout nsdm.2 / psdm.2 min width in periphery")
SDM_S = Rule(0.38, "nsdm.1", "KLayout nsdm.1 / psdm.1 min spacing in periphery")
# Implant enclosure of diffusion/tap: Magic's butting-junction edge rules use 125 (nsd.5a, psd.5a).
SDM_ENC_DIFF = Rule(0.125, "nsd.5a", "Magic edge4way ... 125 (psd.5a/psd.5b/nsd.5a/nsd.5b)")

# --- poly -----------------------------------------------------------------------------------------
POLY_W = Rule(0.15, "poly.1a", "Magic width allpoly 150; KLayout poly.1a")
POLY_S = Rule(0.21, "poly.2", "Magic spacing allpoly 210; KLayout poly.2")
POLY_DIFF_S = Rule(0.075, "poly.4", "Magic spacing allpolynonfet *diff 75 (poly.4)")
DIFF_EXT_GATE = Rule(0.25, "poly.7", "Magic overhang *ndiff nfet 250 (poly.7)")
POLY_EXT_GATE = Rule(0.13, "poly.8", "Magic overhang *poly allfetsstd 130 (poly.8)")
POLY_TAP_S = Rule(0.055, "poly.5", "Magic spacing allpolynonfet *nsd/*psd 55 (poly.5)")

# --- licon (contact to diff, tap and poly) -------------------------------------------------------
LICON_W = Rule(0.17, "licon.1", "Magic width ndc/li 170 (licon.1); KLayout licon.3")
LICON_S = Rule(0.17, "licon.2", "Magic spacing allndiffcont 170 (licon.2); KLayout licon.2")
DIFF_ENC_LICON = Rule(0.04, "licon.5a", "Magic surround ndc/a *ndiff 40 (licon.5a)")
DIFF_ENC_LICON_DIR = Rule(0.06, "licon.5c", "Magic surround ndc/a *ndiff 60 directional (licon.5c)")
TAP_ENC_LICON_DIR = Rule(0.12, "licon.7", "Magic surround psc/a *psd 120 directional (licon.7)")
POLY_ENC_LICON = Rule(0.05, "licon.8", "Magic surround pc/a *poly 50 (licon.8)")
POLY_ENC_LICON_DIR = Rule(0.08, "licon.8a", "Magic surround pc/a *poly 80 directional (licon.8a)")
LICON_GATE_S = Rule(0.055, "licon.11", "Magic spacing ndc,pdc nfet,pfet 55 (licon.11)")
PCON_DIFF_S = Rule(0.19, "licon.14", "Magic spacing pc alldiff 190 (licon.14)")
PCON_PDIFF_S = Rule(0.235, "licon.9", "Magic spacing pc allpdifflv 235 (licon.9 + psdm.5a)")
LICON_NPC_S = Rule(0.09, "licon.4", "KLayout licon.4 (licon.13 in the periphery rules): licon on diff to npc")
# NPC around each poly contact: the kit's Magic GDS output grows NPC by 100 around poly contacts
# (cifoutput, layer NPC pc grow 100); neither deck checks it (tool facts), so the generator draws it.
NPC_ENC_PCON = Rule(0.10, "licon.15", "Magic cifoutput: layer NPC pc, grow 100")
# npc.4 (sky130 periphery rules: NPC 0.09 from any gate, no overlap) is in neither deck either.
NPC_GATE_S = Rule(0.09, "npc.4", "periphery rules npc.4; checked only by orsum.layout.checks")
NPC_W = Rule(0.27, "npc.1", "KLayout npc.1")
NPC_S = Rule(0.27, "npc.2", "KLayout npc.2 (merge if closer)")

# --- li1 -----------------------------------------------------------------------------------------
LI_W = Rule(0.17, "li.1", "Magic width *li 170 (li.1); KLayout li.1")
LI_S = Rule(0.17, "li.3", "Magic spacing *locali 170 (li.3); KLayout li.3")
LI_ENC_LICON_DIR = Rule(0.08, "li.5", "Magic surround ndc/li *li 80 directional; KLayout li.5 (2 adjacent edges)")
LI_AREA = Rule(0.0561, "li.6", "Magic area allli 56100 (li.6); KLayout li.6, um^2")

# --- mcon and met1 -----------------------------------------------------------------------------
MCON_W = Rule(0.17, "ct.1", "Magic width mcon/m1 170 (mcon.1); KLayout ct.1_a/ct.1_b")
MCON_S = Rule(0.19, "ct.2", "Magic spacing mcon/m1 190 (mcon.2); KLayout ct.2")
M1_ENC_MCON = Rule(0.03, "met1.4", "Magic surround mcon/m1 *met1 30 (met1.4); KLayout 791_m1.4")
M1_ENC_MCON_DIR = Rule(0.06, "met1.5", "Magic surround mcon/m1 *met1 60 directional; KLayout m1.5 (2 adjacent edges)")
M1_W = Rule(0.14, "met1.1", "Magic width *m1 140; KLayout m1.1")
M1_S = Rule(0.14, "met1.2", "Magic spacing allm1 140; KLayout m1.2")
M1_AREA = Rule(0.083, "met1.6", "Magic area allm1 83000; KLayout m1.6, um^2")
M1_WIDE_S = Rule(0.28, "met1.3b", "Magic widespacing allm1 3005 .. 280 (met1.3b); KLayout m1.3ab")

# --- via and met2 ------------------------------------------------------------------------------
VIA_W = Rule(0.15, "via.1a", "KLayout via.1a_a/via.1a_b; Magic width v1/m1 260 = 0.15 + 2*0.055")
VIA_S = Rule(0.17, "via.2", "KLayout via.2; Magic spacing v1 v1 60 = 0.17 - 2*0.055")
M1_ENC_VIA = Rule(0.055, "via.4a", "KLayout via.4a")
M1_ENC_VIA_DIR = Rule(0.085, "via.5a", "KLayout via.5a (2 adjacent edges); Magic v1/m1 +30 directional")
M2_ENC_VIA = Rule(0.055, "met2.4", "KLayout m2.4")
M2_ENC_VIA_DIR = Rule(0.085, "met2.5", "KLayout m2.5 (2 adjacent edges); Magic v1/m2 +30 directional")
M2_W = Rule(0.14, "met2.1", "Magic width allm2 140; KLayout m2.1")
M2_S = Rule(0.14, "met2.2", "Magic spacing allm2 140; KLayout m2.2")
M2_AREA = Rule(0.0676, "met2.6", "Magic area allm2 67600; KLayout m2.6, um^2")
M2_WIDE_S = Rule(0.28, "met2.3b", "Magic widespacing allm2 3005 .. 280; KLayout m2.3ab")

# --- via2 and met3 ------------------------------------------------------------------------------
VIA2_W = Rule(0.20, "via2.1a", "KLayout via2.1a_a/_b; Magic width v2/m2 280 = 0.2 + 2*0.04")
VIA2_S = Rule(0.20, "via2.2", "KLayout via2.2; Magic spacing v2 v2 120 = 0.2 - 2*0.04")
M2_ENC_VIA2 = Rule(0.04, "via2.4", "KLayout via2.4")
M2_ENC_VIA2_DIR = Rule(0.085, "via2.5", "KLayout via2.5 (2 adjacent edges); Magic v2/m2 +45 directional")
M3_ENC_VIA2 = Rule(0.065, "met3.4", "KLayout m3.4; Magic surround v2/m3 25 beyond 0.04")
M3_W = Rule(0.30, "met3.1", "Magic width allm3 300; KLayout m3.1")
M3_S = Rule(0.30, "met3.2", "Magic spacing allm3 300; KLayout m3.2")
M3_AREA = Rule(0.24, "met3.6", "Magic area allm3 240000; KLayout m3.6, um^2")
M3_WIDE_S = Rule(0.40, "met3.3d", "Magic widespacing allm3 3005 .. 400 (met3.3d); KLayout m3.3cd")

# --- via3 and met4 ------------------------------------------------------------------------------
VIA3_W = Rule(0.20, "via3.1", "KLayout via3.1_a/_b; Magic width v3/m3 320 = 0.2 + 2*0.06")
VIA3_S = Rule(0.20, "via3.2", "KLayout via3.2; Magic spacing v3 v3 80 = 0.2 - 2*0.06")
M3_ENC_VIA3 = Rule(0.06, "via3.4", "KLayout via3.4")
M3_ENC_VIA3_DIR = Rule(0.09, "via3.5", "KLayout via3.5 (2 adjacent edges); Magic v3/m3 +30 directional")
M4_ENC_VIA3 = Rule(0.065, "met4.3", "KLayout m4.3; Magic surround v3/m4 5 beyond 0.06")
M4_W = Rule(0.30, "met4.1", "Magic width allm4 300; KLayout m4.1")
M4_S = Rule(0.30, "met4.2", "Magic spacing allm4 300; KLayout m4.2")
M4_AREA = Rule(0.24, "met4.4a", "Magic area allm4 240000; KLayout m4.4a, um^2")
M4_WIDE_S = Rule(0.40, "met4.5b", "Magic widespacing allm4 3005 .. 400 (met4.5b); KLayout m4.5ab")

# --- MIM capacitor (capm over met3) --------------------------------------------------------------
CAPM_W = Rule(1.0, "capm.1", "Magic width *mimcap 1000; KLayout capm.1")
CAPM_S = Rule(0.84, "capm.2a", "Magic spacing *mimcap 840; KLayout capm.2a")
CAPM_BOTTOM_S = Rule(1.2, "capm.2b", "KLayout capm.2b / capm.2b_a: bottom plate to bottom plate or met3")
M3_ENC_CAPM = Rule(0.14, "capm.3", "Magic surround *mimcap *metal3 140; KLayout capm.3")
CAPM_ENC_VIA3 = Rule(0.14, "capm.4", "KLayout capm.4; Magic surround mimcc 80 beyond via3 grown 60")
CAPM_VIA3_S = Rule(0.14, "capm.5", "KLayout capm.5; Magic spacing *mimcap via3 80 beyond 0.06")
CAPM_VIA2_S = Rule(0.14, "capm.8", "Magic spacing via2 *mimcap 100 beyond via2 grown 40 (capm.8)")
# Unrelated met3 to capm: Magic asks 1.34 (capm.11), KLayout 0.5; the larger one is kept.
CAPM_M3_KEEPOUT = Rule(1.34, "capm.11", "Magic spacing *metal3 *mimcap 1340 surround_ok (capm.11)")

# --- p+ poly resistor res_high_po (Magic device xhrpoly, end contacts xpc) -------------------------
# Read from the kit's Magic technology file: cifinput (xhrpoly = RPM & POLYRES & POLY & PSDM & NPC;
# xpc = RPM & POLY outside POLYRES, grown back 0.08 under POLYRES), cifoutput (what Magic itself writes
# for xhrpoly/xpc), the drc(full) section and the extract section; and from KLayout's sky130A_mr deck.
RES_HEAD_L = Rule(2.16, "licon.1c", "Magic extend xpc/a xhrpoly 2160 (licon.1c + li.5): head length")
RES_POLYRES_INTO_HEAD = Rule(0.08, "licon.1c", "Magic cifoutput POLYRES: xhrpoly grow 80 and xpc (to the contact's edge)")
RES_CONT_W = Rule(0.19, "licon.1b", "Magic cifoutput CONT on xpc: slots 80 190 520 80 2000 350 (0.19 wide)")
RES_CONT_L = Rule(2.0, "licon.1c", "Magic cifoutput CONT on xpc: slot 2.0 long; area xpc/li 0.7 um^2 (licon.1c)")
RES_CONT_ENC = Rule(0.08, "li.5", "Magic cifoutput CONT on xpc: slot border 80 on every side")
RES_CONT_S = Rule(0.52, "licon.2b", "Magic cifoutput CONT on xpc: slot separation 520 (licon.2b asks 0.35)")
RES_NPC_ENC = Rule(0.095, "npc", "Magic cifoutput NPC on xpc,xhrpoly: grow 95")
RES_PSDM_ENC = Rule(0.11, "psd", "Magic cifoutput PSDM on xhrpoly,xpc: grow 110")
RES_RPM_ENC = Rule(0.20, "rpm.3", "Magic cifoutput RPM: bloat xhrpoly,xpc, grow 200")
RES_BODY_MIN = Rule(0.35, "poly.1a", "Magic width xhrpoly 350 (P+ poly.1a): every dimension of the body, its length too")
RPM_W = Rule(1.27, "rpm.1a", "Magic cifoutput RPM grow-min 1270; KLayout rpm.1a")
RPM_S = Rule(0.84, "rpm.2", "KLayout rpm.2")
RES_POLY_S = Rule(0.48, "poly.9", "Magic spacing xhrpoly,uhrpoly,xpc *poly 480 (poly.9)")
RES_DIFF_S = Rule(0.48, "poly.9", "Magic spacing xhrpoly,uhrpoly,xpc alldiff 480 (poly.9)")
RES_RES_S = Rule(0.21, "poly.2", "Magic spacing xhrpoly,uhrpoly,xpc xhrpoly,uhrpoly,xpc 210 (poly.2)")
RPM_NDIFF_S = Rule(0.325, "rpm.6", "Magic rpm_nsd_check: RPM grow 325 and N+ diffusion (rpm.3 + rpm.6 + nsd.5a)")
RPM_POLY_S = Rule(0.20, "rpm.7", "Magic rpm_poly_check: RPM grow 200 and unrelated poly (rpm.3 + rpm.7)")
# Magic extracts l = (xhrpoly length) + 0.16 = POLYRES length: "device rsubcircuit ... l=l+0.16".
RES_L_EXTRACT_ADD = Rule(0.16, "extract", "Magic extract: device rsubcircuit sky130_fd_pr__res_high_po* l=l+0.16")

ALL_RULES: dict[str, Rule] = {key: value for key, value in globals().items() if isinstance(value, Rule)}

# Per routing layer: width, spacing, minimum area (um, um, um^2).
METAL_RULES: dict[str, tuple[Rule, Rule, Rule]] = {
    "li1": (LI_W, LI_S, LI_AREA),
    "met1": (M1_W, M1_S, M1_AREA),
    "met2": (M2_W, M2_S, M2_AREA),
    "met3": (M3_W, M3_S, M3_AREA),
    "met4": (M4_W, M4_S, M4_AREA),
}


@dataclass(frozen=True)
class CutRule:
    """A cut layer between two routing layers: cut size and spacing, enclosure below and above.

    enc_* is the all-around enclosure, enc_*_dir the larger enclosure that two adjacent edges (KLayout)
    or one direction (Magic) must have; the generator gives the larger one on the two ends of one axis.
    """

    cut: str
    lower: str
    upper: str
    size: Rule
    space: Rule
    enc_lower: float
    enc_lower_dir: float
    enc_upper: float
    enc_upper_dir: float


# mcon has no li1 enclosure rule (ct.4 only asks li1 to cover it); li1 enclosure of mcon is 0.
_ZERO = Rule(0.0, "ct.4", "KLayout ct.4: mcon covered by li")
CUTS: dict[tuple[str, str], CutRule] = {
    ("li1", "met1"): CutRule("mcon", "li1", "met1", MCON_W, MCON_S, _ZERO, _ZERO, M1_ENC_MCON, M1_ENC_MCON_DIR),
    ("met1", "met2"): CutRule("via", "met1", "met2", VIA_W, VIA_S, M1_ENC_VIA, M1_ENC_VIA_DIR, M2_ENC_VIA, M2_ENC_VIA_DIR),
    ("met2", "met3"): CutRule("via2", "met2", "met3", VIA2_W, VIA2_S, M2_ENC_VIA2, M2_ENC_VIA2_DIR, M3_ENC_VIA2, M3_ENC_VIA2),
    ("met3", "met4"): CutRule("via3", "met3", "met4", VIA3_W, VIA3_S, M3_ENC_VIA3, M3_ENC_VIA3_DIR, M4_ENC_VIA3, M4_ENC_VIA3),
}
