#!/usr/bin/env python3
"""AND plane layout"""

import os
import sys

import klayout.db as db

# Coordinates are in nm. A row has its nFETs at the bottom over vss and its
# pFETs at the top under vdd, and every row is placed the same way up.

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20),
}
PINS = {"met1": (68, 16), "met2": (69, 16)}
TEXTS = {"met1": (68, 5), "met2": (69, 5)}

ROW_HEIGHT = 3550
ROW_WIDTH = 16200
N_BOTTOM, P_BOTTOM = 500, 1940
VSS_RAIL, VDD_RAIL = (70, 400), (3120, 3480)
VSS_CONTACT, VDD_CONTACT = 235, 3300
FOOT_BUS = (130, 300)
GAP_CONTACT = 1615
LINE_TRACK = 2685
NAND_TRACK = 890
STRIPS = (1615, 2115, 2615)

RAIL_PITCH = 460
VDD_STRAP = 330
# A vss shield on each side of every pair gives both rails of a pair the
# same neighbours and keeps eval off the c pair.
BUNDLE = ("vss", "a_t", "a_f", "vss", "b_t", "b_f", "vss", "c_t", "c_f", "vss")
SHIELDS = [VDD_STRAP + RAIL_PITCH * (k + 1) for k, name in enumerate(BUNDLE) if name == "vss"]
RAIL_X = {name: VDD_STRAP + RAIL_PITCH * (k + 1) for k, name in enumerate(BUNDLE) if name != "vss"}
RAIL_X.update(vdd=VDD_STRAP, vss=SHIELDS[0], eval=SHIELDS[-1] + RAIL_PITCH)

# rows top to bottom, with the rail or vss on the gates in0 in1 in2
ROWS = (
    ("miss_a", "a_t", "a_f", "vss"),
    ("m0", "a_t", "b_t", "c_t"),
    ("m1", "a_t", "b_t", "c_f"),
    ("m2", "a_t", "b_f", "c_t"),
    ("m3", "a_t", "b_f", "c_f"),
    ("m4", "a_f", "b_t", "c_t"),
    ("m5", "a_f", "b_t", "c_f"),
    ("m6", "a_f", "b_f", "c_t"),
    ("m7", "a_f", "b_f", "c_f"),
    ("miss_b", "b_t", "b_f", "vss"),
    ("hit", "vss", "vss", "vss"),
    ("miss_c", "c_t", "c_f", "vss"),
)
TERMS = {"hit": "hit_term", **{f"m{k}": f"term{k}" for k in range(8)}}


class Drawing:
    """Shapes of one cell, drawn as rectangles on named layers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def li(self, x, y1, y2):
        self.box("li", x - 85, y1, x + 85, y2)

    def mcon(self, x, y):
        self.square("mcon", x, y, 85)
        self.box("met1", x - 115, y - 145, x + 115, y + 145)

    def via(self, x, y):
        self.square("via", x, y, 75)
        self.box("met1", x - 130, y - 160, x + 130, y + 160)
        self.box("met2", x - 130, y - 160, x + 130, y + 160)

    def poly_contact(self, x, y, across=True):
        """Contact a poly line at (x, y); across puts the li overlap along x."""
        self.square("licon", x, y, 85)
        self.square("npc", x, y, 185)
        if across:
            self.box("poly", x - 165, y - 135, x + 165, y + 135)
            self.box("li", x - 165, y - 85, x + 165, y + 85)
        else:
            self.box("poly", x - 135, y - 165, x + 135, y + 165)
            self.box("li", x - 85, y - 165, x + 85, y + 165)

    def fet(self, x, y, width, items):
        """Draw one diffusion strip of FETs from x, bottom edge at y.

        items alternate source/drain regions (length, contact offset from the
        region's left edge or None) and gates (length). A contacted end region
        is 285 long with its contact at 145, an inner one 280 with it at 140.
        Returns the x of every contact and gate centre, in order, and the
        strip's right edge.
        """
        centres = []
        start = x
        for item in items:
            if isinstance(item, tuple):
                length, offset = item
                if offset is not None:
                    self.diff_contact(x + offset, y, width)
                    centres.append(x + offset)
                else:
                    centres.append(None)
            else:
                length = item
                self.box("poly", x, y - 130, x + length, y + width + 130)
                centres.append(x + length // 2)
            x += length
        self.box("diff", start, y, x, y + width)
        return centres, x

    def diff_contact(self, x, y, width):
        count = 1 if width < 680 else 2
        middle = y + width // 2
        ys = [middle] if count == 1 else [middle - 170, middle + 170]
        for yc in ys:
            self.square("licon", x, yc, 85)
        self.li(x, ys[0] - 165, ys[-1] + 165)


def draw_row(layout):
    row = Drawing(layout, "amiplan_and_plane_row")
    box, li, mcon = row.box, row.li, row.mcon
    n_top = N_BOTTOM + 840
    p_top = P_BOTTOM + 840

    # lay the supply rails, vertical rails and well
    box("met1", 0, VSS_RAIL[0], ROW_WIDTH, VSS_RAIL[1])
    box("met1", 0, VDD_RAIL[0], ROW_WIDTH, VDD_RAIL[1])
    box("nwell", 0, 1740, ROW_WIDTH, ROW_HEIGHT)
    for x in {*RAIL_X.values(), *SHIELDS}:
        box("met2", x - 130, 0, x + 130, ROW_HEIGHT)
    row.via(RAIL_X["vdd"], VDD_CONTACT)
    for x in SHIELDS:
        row.via(x, VSS_CONTACT)

    # draw the pulldowns, the foot switch and its precharge device
    # The foot region between in2 and the foot switch is long, so that the
    # precharge device above the foot switch clears the in2 gate's poly.
    chain_x = RAIL_X["eval"] - 2070
    chain, chain_end = row.fet(chain_x, N_BOTTOM, 840, [
        (285, 145), 150, (280, 140), 150, (280, 140), 150, (700, 140), 150, (490, 345)])
    vss0, in0, foot1, in1, vss2, in2, foot3, eval_x, line_x = chain
    assert eval_x == RAIL_X["eval"]
    pre, _ = row.fet(eval_x - 75 - 285, P_BOTTOM, 840, [(285, 145), 150, (490, 345)])
    box("poly", eval_x - 75, n_top, eval_x + 75, P_BOTTOM)
    row.poly_contact(eval_x, GAP_CONTACT)
    row.via(eval_x, GAP_CONTACT)
    mcon(eval_x, GAP_CONTACT)
    li(line_x, n_top - 85, P_BOTTOM + 85)
    li(line_x, p_top - 85, LINE_TRACK + 85)
    mcon(line_x, LINE_TRACK)
    li(pre[0], p_top - 85, VDD_CONTACT + 85)
    mcon(pre[0], VDD_CONTACT)

    # run the gates up to the strips under the rails
    # Every gate line runs up to the top strip whichever strip it contacts,
    # so the rails of a pair carry the same poly in the miss rows too.
    for gate, strip in zip((in0, in1, in2), STRIPS):
        box("poly", gate - 75, n_top, gate + 75, STRIPS[-1] + 165)
        row.poly_contact(gate, strip, across=False)
        row.square("mcon", gate, strip, 85)
    box("npc", in0 - 185, STRIPS[0] - 185, in2 + 185, STRIPS[2] + 185)
    for strip in STRIPS:
        box("met1", SHIELDS[0] - 160, strip - 130, SHIELDS[-1] + 160, strip + 130)

    # join the foot under the pulldowns
    pdis, pdis_end = row.fet(chain_end + 270, N_BOTTOM, 420, [(285, 145), 150, (285, 140)])
    foot_p, eval_b, vss_p = pdis
    box("li", foot1 - 85, FOOT_BUS[0], foot_p + 85, FOOT_BUS[1])
    for x in (foot1, foot3, foot_p):
        li(x, FOOT_BUS[0], N_BOTTOM + 420 if x == foot_p else n_top - 85)
    for x in (vss0, vss_p):
        li(x, VSS_CONTACT - 85, N_BOTTOM + 200)
        mcon(x, VSS_CONTACT)
    mcon(vss2, N_BOTTOM + 250)
    box("met1", vss2 - 115, VSS_RAIL[0], vss2 + 115, N_BOTTOM + 395)

    # contact the predischarge gate, long enough for the hit row's keeper
    box("poly", eval_b - 75, N_BOTTOM + 420, eval_b + 75, P_BOTTOM + 420 + 130)
    row.poly_contact(eval_b, GAP_CONTACT)
    row.via(eval_b, GAP_CONTACT)
    mcon(eval_b, GAP_CONTACT)
    box("met2", eval_b - 130, 0, eval_b + 130, ROW_HEIGHT)

    # pad the line with two 0.75 um fingers
    pad, pad_end = row.fet(pdis_end + 270, N_BOTTOM, 750, [(285, 145), 1000, (280, 140), 1000, (285, 140)])
    for x in pad[0::2]:
        li(x, VSS_CONTACT - 85, N_BOTTOM + 200)
        mcon(x, VSS_CONTACT)
    for x in pad[1::2]:
        box("poly", x - 500, N_BOTTOM + 750, x + 500, LINE_TRACK + 165)
        row.square("licon", x, LINE_TRACK, 85)
        li(x, LINE_TRACK - 165, LINE_TRACK + 165)
        row.square("mcon", x, LINE_TRACK, 85)

    # gate the line with release
    # The pull-ups are long, so the pull-down pair keeps the same gate pitch
    # with an uncontacted middle node.
    nand_n, _ = row.fet(pad_end + 270, N_BOTTOM, 840, [(285, 145), 150, (630, None), 150, (285, 140)])
    nand_node, gate_line, _, gate_release, vss_n = nand_n
    nand_p, nand_p_end = row.fet(gate_line - 250 - 285, P_BOTTOM, 420, [
        (285, 145), 500, (280, 140), 500, (310, 140), 150, (285, 140)])
    vdd_l, _, nand_mid, _, vdd_r, gate_keep, keep_line = nand_p
    for gate in (gate_line, gate_release):
        box("poly", gate - 75, n_top, gate + 75, P_BOTTOM - 130)
    box("poly", gate_line - 250, P_BOTTOM + 420, gate_line + 250, LINE_TRACK + 165)
    row.square("licon", gate_line, LINE_TRACK, 85)
    li(gate_line, LINE_TRACK - 165, LINE_TRACK + 165)
    row.square("mcon", gate_line, LINE_TRACK, 85)
    box("npc", pad[1] - 185, LINE_TRACK - 185, gate_line + 185, LINE_TRACK + 185)
    row.poly_contact(gate_release, GAP_CONTACT, across=False)
    box("poly", gate_release - 135, GAP_CONTACT, gate_release + 135, P_BOTTOM - 130)
    row.via(gate_release, GAP_CONTACT)
    mcon(gate_release, GAP_CONTACT)
    box("met2", gate_release - 130, 0, gate_release + 130, ROW_HEIGHT)
    li(nand_node, n_top - 85, GAP_CONTACT + 85)
    li(nand_mid, GAP_CONTACT - 85, P_BOTTOM + 85)
    box("li", nand_node - 85, GAP_CONTACT - 85, nand_mid + 85, GAP_CONTACT + 85)
    li(vss_n, VSS_CONTACT - 85, N_BOTTOM + 200)
    mcon(vss_n, VSS_CONTACT)
    for x in (vdd_l, vdd_r):
        li(x, P_BOTTOM + 300, VDD_CONTACT + 85)
        mcon(x, VDD_CONTACT)

    # keep the line from the NAND output
    box("poly", gate_keep - 75, GAP_CONTACT, gate_keep + 75, P_BOTTOM)
    row.poly_contact(gate_keep, GAP_CONTACT)
    mcon(gate_keep, GAP_CONTACT)
    li(keep_line, P_BOTTOM + 300, LINE_TRACK + 85)
    mcon(keep_line, LINE_TRACK)
    box("met1", line_x - 115, LINE_TRACK - 130, keep_line + 115, LINE_TRACK + 130)

    # route nand to the keeper and the inverter
    mcon(nand_node, NAND_TRACK)
    box("met1", nand_node - 115, NAND_TRACK - 130, gate_keep + 130, NAND_TRACK + 130)
    box("met1", gate_keep - 130, NAND_TRACK - 130, gate_keep + 130, GAP_CONTACT + 160)

    # drive the term with a long pull-down and two pull-up fingers
    inv_x = nand_p_end + 270 + 360
    inv_n, _ = row.fet(inv_x - 250 - 285, N_BOTTOM, 420, [(285, 145), 500, (285, 140)])
    inv_p, inv_p_end = row.fet(inv_x - 75 - 285, P_BOTTOM, 840, [(285, 145), 150, (280, 140), 150, (285, 140)])
    inv_vss, _, inv_term_n = inv_n
    inv_vdd_l, _, inv_term_p, finger, inv_vdd_r = inv_p
    inv_pad = inv_x - 210
    box("poly", inv_x - 250, N_BOTTOM + 420, inv_x + 250, GAP_CONTACT + 135)
    box("poly", inv_x - 75, GAP_CONTACT - 135, inv_x + 75, P_BOTTOM)
    box("poly", inv_x - 75, GAP_CONTACT - 15, finger + 75, GAP_CONTACT + 135)
    box("poly", finger - 75, GAP_CONTACT - 15, finger + 75, P_BOTTOM)
    row.poly_contact(inv_pad, GAP_CONTACT)
    box("npc", gate_release - 185, GAP_CONTACT - 185, inv_pad + 185, GAP_CONTACT + 185)
    mcon(inv_pad, GAP_CONTACT)
    box("met1", gate_keep - 130, GAP_CONTACT - 160, inv_pad + 130, GAP_CONTACT + 160)
    li(inv_term_n, N_BOTTOM + 420 - 85, GAP_CONTACT + 85)
    li(inv_term_p, GAP_CONTACT - 85, LINE_TRACK + 85)
    box("li", inv_term_p - 85, GAP_CONTACT - 85, inv_term_n + 85, GAP_CONTACT + 85)
    li(inv_vss, VSS_CONTACT - 85, N_BOTTOM + 200)
    mcon(inv_vss, VSS_CONTACT)
    for x in (inv_vdd_l, inv_vdd_r):
        li(x, p_top - 300, VDD_CONTACT + 85)
        mcon(x, VDD_CONTACT)
    mcon(inv_term_p, LINE_TRACK)
    box("met1", inv_term_p - 115, LINE_TRACK - 130, ROW_WIDTH, LINE_TRACK + 130)

    # tap the substrate and the well at both ends
    tap_right = inv_p_end + 270
    for x in (250, tap_right):
        box("tap", x, 130, x + 410, 380)
        box("psdm", x - 125, 5, x + 535, 505)
        box("tap", x, 3110, x + 410, 3360)
        box("nsdm", x - 125, 2985, x + 535, 3485)
        for y in (255, 3235):
            row.square("licon", x + 205, y, 85)
            box("li", x + 30, y - 85, x + 380, y + 85)
            row.square("mcon", x + 205, y, 85)

    # cover the device rows with their implants
    box("nsdm", chain_x - 125, N_BOTTOM - 125, inv_x + 535 + 125, n_top + 125)
    box("psdm", eval_x - 360 - 125, P_BOTTOM - 125, inv_p_end + 125, p_top + 125)

    places = dict(line=line_x, eval_b=eval_b, release=gate_release, dummy=tap_right + 410 + 270)
    return row, places


def draw_hit_extras(layout, places):
    """The hit row's keeper on eval_b and the two hit_term dummy gates."""
    hit = Drawing(layout, "amiplan_and_plane_hit")
    box, li = hit.box, hit.li

    # add the keeper on eval_b above the foot predischarge
    eval_b = places["eval_b"]
    keeper, _ = hit.fet(eval_b - 75 - 285, P_BOTTOM, 420, [(285, 145), 150, (285, 140)])
    line, _, vdd = keeper
    li(line, P_BOTTOM + 300, LINE_TRACK + 85)
    hit.mcon(line, LINE_TRACK)
    li(vdd, P_BOTTOM + 300, VDD_CONTACT + 85)
    hit.mcon(vdd, VDD_CONTACT)

    # load hit_term with two dummy column gates
    dummy, dummy_end = hit.fet(places["dummy"], N_BOTTOM, 840, [
        (285, 145), 150, (280, 140), 150, (285, 140)])
    box("nsdm", places["dummy"] - 125, N_BOTTOM - 125, dummy_end + 125, N_BOTTOM + 840 + 125)
    for x in dummy[0::2]:
        li(x, VSS_CONTACT - 85, N_BOTTOM + 200)
        hit.mcon(x, VSS_CONTACT)
    for x in dummy[1::2]:
        box("poly", x - 75, N_BOTTOM + 840, x + 75, LINE_TRACK)
    box("poly", dummy[1] - 75, LINE_TRACK - 165, dummy[3] + 75, LINE_TRACK + 165)
    hit.square("licon", dummy[2], LINE_TRACK, 85)
    hit.square("npc", dummy[2], LINE_TRACK, 185)
    li(dummy[2], LINE_TRACK - 165, LINE_TRACK + 165)
    hit.mcon(dummy[2], LINE_TRACK)
    return hit


def label(top, layer, name, x, y):
    layout = top.layout
    top.cell.shapes(layout.layer(*PINS[layer])).insert(db.Box(x - 65, y - 65, x + 65, y + 65))
    top.cell.shapes(layout.layer(*TEXTS[layer])).insert(db.Text(name, x, y))


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Drawing(layout, "amiplan_and_plane")
    row, places = draw_row(layout)
    hit = draw_hit_extras(layout, places)
    height = ROW_HEIGHT * len(ROWS)

    # place the rows and personalise their gates
    for index, (name, *gates) in enumerate(ROWS):
        y = height - ROW_HEIGHT * (index + 1)
        top.cell.insert(db.CellInstArray(row.cell.cell_index(), db.Trans(0, y)))
        if name == "hit":
            top.cell.insert(db.CellInstArray(hit.cell.cell_index(), db.Trans(0, y)))
        for rail, strip in zip(gates, STRIPS):
            top.square("via", RAIL_X[rail], y + strip, 75)
        if name in TERMS:
            label(top, "met1", TERMS[name], ROW_WIDTH - 100, y + LINE_TRACK)
        if name.startswith("miss"):
            label(top, "met1", name, places["line"], y + LINE_TRACK)

    # label the vertical rails at the top edge
    for name, x in {**RAIL_X, "eval_b": places["eval_b"], "release": places["release"]}.items():
        label(top, "met2", name, x, height - 200)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.cell.bbox()
    print(f"and_plane: wrote {path}, {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, "
          f"{box.width() * box.height() / 1e6:.1f} um2")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/amiplan_and_plane.gds")
