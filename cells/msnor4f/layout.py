#!/usr/bin/env python3
"""Layout of the footed low-skew MS-CMOS NOR4 family, dp_msnor4f_1 and dp_msnor4f_2.

Both drives share the p row. It folds every keeper device into two adjacent fingers, as
hd's nor4_2 does, so each input's poly is one U above its n gates. Three p strips carry
the precharge device with D, then C, then B and A; their internal nodes are strapped in
li1 on two levels, one below the p contacts and one above. In drive 1 the n row has the
footer pair under the precharge gate and the four inputs in two strips whose Y contacts
share one li1 strap above and whose foot contacts share one below. Drive 2 keeps that
plan with a footer strip of four fingers and one strip of all eight input fingers, whose
poly pads bridge each input's pair and meet the U above through a leg.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from dense_pulse.draw import Cell, Strip, size_table_devices  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
SITES = {"dp_msnor4f_1": 13, "dp_msnor4f_2": 14}


def devices(cell):
    return size_table_devices(HERE / f"{cell}.sizes.toml")


class Rows:
    """Vertical plan shared by every drive, and the shapes drawn along it."""

    def __init__(self, lay, dev):
        self.lay = lay
        v = self.v = lay.v
        self.lc, self.gl = v("licon_size"), v("gate_min_l")
        self.li_space = v("li_space")
        self.edge = v("diff_space") / 2
        self.enc = v("li_enc_licon_end")
        lc, li_space, enc = self.lc, self.li_space, self.enc

        self.wn = dev["MNA"]["finger_w"]
        self.wk = dev["MPA"]["finger_w"]
        self.wpre = dev["MPP"]["finger_w"]
        assert all(dev[n]["finger_w"] == self.wn for n in ("MNB", "MNC", "MND", "MNF"))
        assert all(dev[n]["finger_w"] == self.wk for n in ("MPB", "MPC", "MPD"))

        # two li1 strap levels in each row, pins between the rows
        rail_li_top = v("rail_li1_width") / 2
        self.rail_li_low = lay.height - rail_li_top
        self.n_strap_low = (rail_li_top + li_space, rail_li_top + li_space + lc)
        self.n_diff = (self.n_strap_low[0], self.n_strap_low[0] + self.wn)
        self.n_licon_low = self.n_diff[0] + v("diff_enc_licon")
        self.n_licon_high = self.n_strap_low[1] + li_space + enc
        self.n_strap_high = (self.n_licon_high + enc, self.n_licon_high + lc + enc)
        assert self.n_diff[1] >= self.n_licon_high + lc + v("diff_enc_licon") - 1e-9, \
            "n fingers too narrow"

        self.p_strap_high = (self.rail_li_low - li_space - lc, self.rail_li_low - li_space)
        self.p_licon = self.p_strap_high[0] - li_space - enc - lc
        self.p_strap_low = (self.p_licon - enc - li_space - lc, self.p_licon - enc - li_space)
        self.pin_row = (self.n_strap_high[1] + li_space, self.p_strap_low[0] - li_space)

        # the pins must hold a whole mcon on the horizontal track that crosses them
        track = v("met1_y_offset") + v("met1_y_pitch") * 3
        half = v("mcon_size") / 2
        assert self.pin_row[0] <= track - half + 1e-9 and track + half <= self.pin_row[1] + 1e-9
        self.poly_licon_y = self.pin_row[0]
        self.pad = (self.poly_licon_y - v("poly_enc_licon"),
                    self.poly_licon_y + lc + v("poly_enc_licon"))

        # p diffusion hangs from hd's highest p edge
        self.p_diff_low = v("pdiff_y_high") - self.wk
        assert self.p_diff_low <= self.p_licon - v("diff_enc_licon") + 1e-9
        self.u_bar = (self.p_diff_low - v("poly_diff_space") - self.gl,
                      self.p_diff_low - v("poly_diff_space"))
        assert self.u_bar[0] - self.pad[1] >= v("poly_space") - 1e-9
        self.n_poly = (self.n_diff[0] - v("poly_past_diff"), self.n_diff[1])

    # contacts on diffusion, with their li1 columns

    def n_contact(self, x, kind):
        lay, lc, enc = self.lay, self.lc, self.enc
        if kind in ("low", "both"):
            lay.licon(x, self.n_licon_low)
        if kind in ("high", "both"):
            lay.licon(x, self.n_licon_high)
        bottom = self.n_strap_low[0] if kind != "high" else self.n_licon_high - enc
        top = self.n_strap_high[1] if kind != "low" else self.n_licon_low + lc + enc
        lay.rect("li1", x, bottom, x + lc, top)

    def ground_contact(self, x):
        self.lay.licon(x, self.n_licon_low)
        self.lay.rect("li1", x, 0, x + self.lc, self.n_licon_low + self.lc + self.enc)

    def p_contact(self, x, down, top=None):
        lay, lc, enc = self.lay, self.lc, self.enc
        lay.licon(x, self.p_licon)
        if down:
            lay.rect("li1", x, self.p_strap_low[0], x + lc, self.p_licon + lc + enc)
        else:
            lay.rect("li1", x, self.p_licon - enc, x + lc, top or self.p_strap_high[1])

    def keeper_row(self):
        """The p row: precharge device and keeper stack, with straps and gates."""
        lay, v, lc, gl = self.lay, self.v, self.lc, self.gl
        edge = self.edge

        # strips
        s3 = Strip(lay, edge, [("c", "t0"), ("g", "PRE"), ("c", "t1", 2 * v("diff_past_poly")),
                               ("g", "D1"), ("c", "t2"), ("g", "D2"), ("c", "t3")])
        s2 = Strip(lay, s3.x1 + v("diff_space"), [("c", "s0"), ("g", "C1"), ("c", "s1"),
                                                   ("g", "C2"), ("c", "s2")])
        s1 = Strip(lay, s2.x1 + v("diff_space"), [("c", "q0"), ("g", "B1"), ("c", "q1"),
                                                   ("g", "B2"), ("c", "q2"), ("g", "A1"),
                                                   ("c", "q3"), ("g", "A2"), ("c", "q4")])
        assert s1.x1 + edge <= lay.width + 1e-9, "p row does not fit"

        # diffusion, narrower under the precharge gate
        step = s3.gate["PRE"] + gl + v("diff_past_poly")
        assert step + v("diff_past_poly") <= s3.gate["D1"] + 1e-9
        lay.rect("diff", s3.x0, self.p_diff_low, step, self.p_diff_low + self.wpre)
        lay.rect("diff", step, self.p_diff_low, s3.x1, self.p_diff_low + self.wk)
        for strip in (s2, s1):
            lay.rect("diff", strip.x0, self.p_diff_low, strip.x1, self.p_diff_low + self.wk)

        # contacts
        self.p_contact(s3.contact["t0"], False, self.rail_li_low + 0.01)
        self.p_contact(s1.contact["q3"], False, self.rail_li_low + 0.01)
        for x in (s3.contact["t1"], s3.contact["t3"], s2.contact["s0"], s2.contact["s2"],
                  s1.contact["q1"]):
            self.p_contact(x, False)
        for x in (s3.contact["t2"], s2.contact["s1"], s1.contact["q0"], s1.contact["q2"],
                  s1.contact["q4"]):
            self.p_contact(x, True)

        # li1 straps
        low, high = self.p_strap_low, self.p_strap_high
        lay.rect("li1", s3.contact["t2"], low[0], s2.contact["s1"] + lc, low[1])
        lay.rect("li1", s1.contact["q0"], low[0], s1.contact["q4"] + lc, low[1])
        lay.rect("li1", s3.contact["t1"], high[0], s3.contact["t3"] + lc, high[1])
        lay.rect("li1", s2.contact["s0"], high[0], s1.contact["q1"] + lc, high[1])

        # Y: down from t1 into the pin row
        t1 = s3.contact["t1"]
        lay.rect("li1", t1, self.pin_row[0], t1 + lc, self.p_licon)

        # gates: precharge from its pad, keeper fingers with their U bars
        lay.rect("poly", s3.gate["PRE"], self.pad[0], s3.gate["PRE"] + gl,
                 self.p_diff_low + self.wpre + v("poly_past_diff"))
        top = self.p_diff_low + self.wk + v("poly_past_diff")
        for left, right in (("D1", "D2"), ("C1", "C2"), ("B1", "B2"), ("A1", "A2")):
            strip = s3 if left[0] == "D" else s2 if left[0] == "C" else s1
            x_left, x_right = strip.gate[left], strip.gate[right]
            for xg in (x_left, x_right):
                lay.rect("poly", xg, self.u_bar[0], xg + gl, top)
            lay.rect("poly", x_left, self.u_bar[0], x_right + gl, self.u_bar[1])
        return s3, s2, s1

    # pads, poly contacts and pins on the pin row

    def npc(self):
        npc_enc = self.v("npc_enc_licon")
        self.lay.rect("npc", 0, self.poly_licon_y - npc_enc, self.lay.width,
                      self.poly_licon_y + self.lc + npc_enc)

    def pin_at(self, net, licon_x, pad_x0, pad_x1, pin_x0, leg_x=None):
        lay, lc, gl = self.lay, self.lc, self.gl
        poly_enc = self.v("poly_enc_licon_end")
        lay.rect("poly", min(pad_x0, licon_x - poly_enc), self.pad[0],
                 max(pad_x1, licon_x + lc + poly_enc), self.pad[1])
        if leg_x is not None:
            lay.rect("poly", leg_x, self.pad[1] - 0.01, leg_x + gl, self.u_bar[1])
        lay.licon(licon_x, self.poly_licon_y)
        lay.pin(net, pin_x0, self.pin_row[0], pin_x0 + self.v("pin_min_width"), self.pin_row[1])


def draw_drive_1(lay, dev, rows):
    v = lay.v
    lc, gl, li_space, enc, edge = rows.lc, rows.gl, rows.li_space, rows.enc, rows.edge
    for name in ("MNA", "MNB", "MNC", "MND", "MPP"):
        assert dev[name]["fingers"] == 1, name
    for name in ("MNF", "MPA", "MPB", "MPC", "MPD"):
        assert dev[name]["fingers"] == 2, name

    s3, s2, s1 = rows.keeper_row()

    # strips: n row
    n2 = Strip(lay, edge, [("c", "u0"), ("g", "FL"), ("c", "u1"), ("g", "FR"), ("c", "u2")])
    n1b = Strip(lay, n2.x1 + v("diff_space"), [("c", "y0"), ("g", "Dn"), ("c", "f0", 0.29),
                                                ("g", "Cn"), ("c", "y1")])
    start_a = s1.gate["B1"] - v("licon_gate_space") - lc - v("diff_enc_licon_end")
    n1a = Strip(lay, start_a, [("c", "y2"), ("g", "Bn"), ("c", "f1"), ("g", "An"), ("c", "y3")])
    assert n2.gate["FL"] == s3.gate["PRE"]
    assert n1a.gate["Bn"] == s1.gate["B1"]
    for strip in (n2, n1b, n1a):
        lay.rect("diff", strip.x0, rows.n_diff[0], strip.x1, rows.n_diff[1])

    # n contacts
    rows.n_contact(n2.contact["u0"], "high")
    rows.n_contact(n2.contact["u2"], "both")
    rows.ground_contact(n2.contact["u1"])
    for strip in (n1b, n1a):
        for name, x in strip.contact.items():
            rows.n_contact(x, "high" if name.startswith("y") else "low")

    # n li1 straps
    low, high = rows.n_strap_low, rows.n_strap_high
    lay.rect("li1", n2.contact["u0"], high[0], n2.contact["u2"] + lc, high[1])
    # the ends reach past their licons, which the strap covers by only 0.04 below
    lay.rect("li1", n2.contact["u2"] - enc, low[0], n1a.contact["f1"] + lc + enc, low[1])
    y_left = n2.contact["u2"] + lc + li_space
    lay.rect("li1", y_left, high[0], n1a.contact["y3"] + lc, high[1])
    lay.rect("li1", y_left, high[1] - 0.01, y_left + lc, rows.pin_row[1])

    # n gates
    for g in ("FL", "FR"):
        lay.rect("poly", n2.gate[g], rows.n_poly[0], n2.gate[g] + gl, rows.pad[1])
    for g, strip in (("Dn", n1b), ("Cn", n1b), ("Bn", n1a), ("An", n1a)):
        lay.rect("poly", strip.gate[g], rows.n_poly[0], strip.gate[g] + gl, rows.pad[0] + 0.01)

    # pads, poly contacts and pins
    rows.npc()
    clk_licon = s3.gate["PRE"] - 0.075
    rows.pin_at("CLK", clk_licon, n2.gate["FL"], n2.gate["FR"] + gl, edge - 0.05)
    d_licon = n1b.gate["Dn"] - 0.02
    rows.pin_at("D", d_licon, s3.gate["D2"], n1b.gate["Dn"] + gl, d_licon - 0.085, s3.gate["D2"])
    c_licon = s2.gate["C1"] + 0.005
    rows.pin_at("C", c_licon, n1b.gate["Cn"], s2.gate["C1"] + gl, c_licon - 0.08, s2.gate["C1"])
    b_licon = s1.gate["B1"] - 0.05
    rows.pin_at("B", b_licon, s1.gate["B1"], s1.gate["B1"] + gl, b_licon + 0.25 - 0.51,
                s1.gate["B1"])
    a_licon = n1a.gate["An"] + 0.11
    rows.pin_at("A", a_licon, n1a.gate["An"], s1.gate["A1"] + gl, a_licon - 0.16, s1.gate["A1"])

    # Y pin between the CLK and D pins
    y_pin_x0 = edge - 0.05 + v("pin_min_width") + li_space
    lay.pin("Y", y_pin_x0, rows.pin_row[0], y_left + lc, rows.pin_row[1])


def draw_drive_2(lay, dev, rows):
    v = lay.v
    lc, gl, li_space, enc, edge = rows.lc, rows.gl, rows.li_space, rows.enc, rows.edge
    poly_space = v("poly_space")
    inputs = "DCBA"
    for name in ("MNA", "MNB", "MNC", "MND", "MPA", "MPB", "MPC", "MPD"):
        assert dev[name]["fingers"] == 2, name
    assert dev["MPP"]["fingers"] == 1
    footer = dev["MNF"]["fingers"]
    assert footer % 2 == 0

    s3, s2, s1 = rows.keeper_row()
    p_gates = {"D": (s3.gate["D1"], s3.gate["D2"]), "C": (s2.gate["C1"], s2.gate["C2"]),
               "B": (s1.gate["B1"], s1.gate["B2"]), "A": (s1.gate["A1"], s1.gate["A2"])}

    # strips: footer fingers between foot and ground contacts, then every input finger
    items = [("c", "u0")]
    for k in range(footer):
        items += [("g", f"F{k}"), ("c", f"u{k + 1}")]
    feet = Strip(lay, edge, items)
    items = []
    for k, name in enumerate(inputs):
        items += [("c", f"y{k}"), ("g", f"{name}1"), ("c", f"f{k}"), ("g", f"{name}2")]
    items.append(("c", f"y{len(inputs)}"))
    data = Strip(lay, feet.x1 + v("diff_space"), items)
    assert data.x1 + edge <= lay.width + 1e-9, "n row does not fit"
    for strip in (feet, data):
        lay.rect("diff", strip.x0, rows.n_diff[0], strip.x1, rows.n_diff[1])

    # n contacts: foot on the upper strap over the footer, on the lower one under the inputs
    last = f"u{footer}"
    for name, x in feet.contact.items():
        if int(name[1:]) % 2:
            rows.ground_contact(x)
        else:
            rows.n_contact(x, "both" if name == last else "high")
    for name, x in data.contact.items():
        rows.n_contact(x, "high" if name.startswith("y") else "low")

    # n li1 straps
    low, high = rows.n_strap_low, rows.n_strap_high
    lay.rect("li1", feet.contact["u0"], high[0], feet.contact[last] + lc, high[1])
    # the ends reach past their licons, which the strap covers by only 0.04 below
    lay.rect("li1", feet.contact[last] - enc, low[0], data.contact[f"f{len(inputs) - 1}"] + lc + enc,
             low[1])
    y_left = data.contact["y0"]
    lay.rect("li1", y_left, high[0], data.contact[f"y{len(inputs)}"] + lc, high[1])
    lay.rect("li1", y_left, high[1] - 0.01, y_left + lc, rows.pin_row[1])

    # n gates
    for k in range(footer):
        x = feet.gate[f"F{k}"]
        lay.rect("poly", x, rows.n_poly[0], x + gl, rows.pad[1])
    for name in inputs:
        for x in (data.gate[f"{name}1"], data.gate[f"{name}2"]):
            lay.rect("poly", x, rows.n_poly[0], x + gl, rows.pad[0] + 0.01)

    # pads, poly contacts and pins, packed from the left
    rows.npc()
    pin_w = v("pin_min_width")
    poly_enc = v("poly_enc_licon_end")

    def place(pad_low, pad_high, left):
        """Licon and pin x for a pad spanning pad_low..pad_high, with the pin left of `left`."""
        licon = round(max(pad_low + poly_enc, left + enc), 3)
        assert licon + lc + poly_enc <= pad_high + 1e-9, "poly contact leaves its pad"
        pin_x0 = round(max(left, licon + lc / 2 - pin_w / 2), 3)
        assert licon + lc + enc <= pin_x0 + pin_w + 1e-9, "poly contact leaves its pin"
        return licon, pin_x0

    clk_high = max(feet.gate[f"F{footer - 1}"], s3.gate["PRE"]) + gl
    licon, pin_x0 = place(poly_space / 2, clk_high, li_space / 2)
    rows.pin_at("CLK", licon, min(feet.gate["F0"], s3.gate["PRE"]), clk_high, pin_x0)

    # Y pin from the p column at t1 to the n column at y0
    y_pin_x0 = pin_x0 + pin_w + li_space
    assert y_pin_x0 <= s3.contact["t1"]
    lay.pin("Y", y_pin_x0, rows.pin_row[0], y_left + lc, rows.pin_row[1])

    # each U meets its pad through a leg just clear of the pad to its left
    pad_right, pin_right = clk_high, y_left + lc
    next_u = {"D": s2.gate["C1"], "C": s1.gate["B1"], "B": s1.gate["A1"], "A": lay.width}
    for name in inputs:
        leg = round(pad_right + poly_space, 3)
        u_left, u_right = p_gates[name][0], p_gates[name][1] + gl
        assert u_left <= leg <= data.gate[f"{name}1"], f"{name} leg"
        assert leg + gl + poly_space <= next_u[name] + 1e-9, f"{name} leg"
        if leg + gl > u_right:
            lay.rect("poly", u_right - 0.01, rows.u_bar[0], leg + gl, rows.u_bar[1])
        pad_high = data.gate[f"{name}2"] + gl
        licon, pin_x0 = place(leg, pad_high, pin_right + li_space)
        rows.pin_at(name, licon, leg, pad_high, pin_x0, leg)
        pad_right = max(pad_high, licon + lc + poly_enc)
        pin_right = pin_x0 + pin_w
    assert pin_right + li_space / 2 <= lay.width + 1e-9, "pins do not fit"


def draw(cell_name, out_path):
    lay = Cell(cell_name, SITES[cell_name])
    dev = devices(cell_name)
    lay.frame()
    rows = Rows(lay, dev)
    if dev["MNA"]["fingers"] == 1:
        draw_drive_1(lay, dev, rows)
    else:
        draw_drive_2(lay, dev, rows)
    lay.write(out_path)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2])
