# ============================================================================
# test_layout.py    Kit rules on the drawn core beyond the DRC deck
# ============================================================================

import importlib.util

import klayout.db as db

from conftest import ROOT

DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
NPC   = (95, 20)

NPC_ENCLOSURE_UM = 0.1          # licon.15, which the kit's KLayout deck lacks


def region(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair)))


def npc_faults(layout, cell):
    """Poly contacts that the nitride cut misses or encloses by under 0.1 um."""
    poly_licon = (region(layout, cell, LICON) & region(layout, cell, POLY)) \
        - region(layout, cell, DIFF) - region(layout, cell, TAP)
    npc = region(layout, cell, NPC)
    distance = round(NPC_ENCLOSURE_UM / layout.dbu)
    short = npc.enclosing_check(poly_licon, distance)
    faults = [pair.to_dtype(layout.dbu).bbox().center() for pair in short.each()]
    faults += [polygon.to_dtype(layout.dbu).bbox().center()
               for polygon in (poly_licon - npc).each()]
    return faults


def contact(enclosure):
    """One poly contact with its nitride cut, enclosure in um on every side."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("contact")
    cell.shapes(layout.layer(*POLY)).insert(db.DBox(-0.5, -0.5, 0.67, 0.67))
    cell.shapes(layout.layer(*LICON)).insert(db.DBox(0.0, 0.0, 0.17, 0.17))
    if enclosure is not None:
        cell.shapes(layout.layer(*NPC)).insert(
            db.DBox(-enclosure, -enclosure, 0.17 + enclosure, 0.17 + enclosure))
    return layout, cell


def drawn_core():
    spec = importlib.util.spec_from_file_location("core", ROOT / "layout" / "core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, module.core(layout)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_enclosure_at_the_rule_passes():
    assert npc_faults(*contact(0.1)) == []


def test_short_enclosure_is_found():
    assert len(npc_faults(*contact(0.065))) == 4


def test_contact_without_npc_is_found():
    assert len(npc_faults(*contact(None))) == 1


# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

def test_core_poly_contacts_enclosed_by_npc():
    layout, cell = drawn_core()
    faults = npc_faults(layout, cell)
    assert faults == [], f"{len(faults)} poly contacts short of npc, first at {faults[:3]}"
