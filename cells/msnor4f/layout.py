#!/usr/bin/env python3
"""Layout of the footed low-skew MS-CMOS NOR4, dp_msnor4f_1.

The p row folds every keeper device into two adjacent fingers, as hd's nor4_2 does, so
each input's poly is one U above a single n gate. Three p strips carry the precharge
device with D, then C, then B and A; their internal nodes are strapped in li1 on two
levels, one below the p contacts and one above. The n row has the footer pair under
the precharge gate, and the four inputs in two strips whose Y contacts share one li1
strap above and whose foot contacts share one below.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from dense_pulse.draw import Cell  # noqa: E402
from dense_pulse.schematic import parse_table  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
SITES = {"dp_msnor4f_1": 13}


def devices(cell):
    path = HERE / f"{cell}.sizes.toml"
    table = parse_table(path.read_text(), str(path))
    return {d["name"]: d for d in table["device"]}


class Strip:
    """Contacts and gates along one diffusion strip, from its left end."""

    def __init__(self, lay, x_start, items):
        lc, gc = lay.v("licon_size"), lay.v("licon_gate_space")
        end = lay.v("diff_enc_licon_end")
        self.x0 = x_start
        self.contact = {}
        self.gate = {}
        x = x_start
        for position, (kind, name, *extra) in enumerate(items):
            if kind == "c":
                first, last = position == 0, position == len(items) - 1
                width = extra[0] if extra else (end if first else gc) + lc + (end if last else gc)
                right = x + width
                # the licon sits against the next gate, or against the end
                self.contact[name] = round(right - (end if last else gc) - lc, 3)
                x = right
            else:
                self.gate[name] = round(x, 3)
                x += lay.v("gate_min_l")
        self.x1 = round(x, 3)


def draw(cell_name, out_path):
    lay = Cell(cell_name, SITES[cell_name])
    dev = devices(cell_name)
    v = lay.v
    lc, gl = v("licon_size"), v("gate_min_l")
    li_space = v("li_space")
    edge = v("diff_space") / 2

    wn = dev["MNA"]["finger_w"]
    wk = dev["MPA"]["finger_w"]
    wpre = dev["MPP"]["finger_w"]
    for name in ("MNA", "MNB", "MNC", "MND", "MPP"):
        assert dev[name]["fingers"] == 1, name
    for name in ("MNF", "MPA", "MPB", "MPC", "MPD"):
        assert dev[name]["fingers"] == 2, name
    assert all(dev[n]["finger_w"] == wn for n in ("MNB", "MNC", "MND", "MNF"))
    assert all(dev[n]["finger_w"] == wk for n in ("MPB", "MPC", "MPD"))

    lay.frame()

    # vertical plan: two li1 strap levels in each row, pins between the rows
    enc = v("li_enc_licon_end")
    rail_li_top = v("rail_li1_width") / 2
    rail_li_low = lay.height - rail_li_top
    n_strap_low = (rail_li_top + li_space, rail_li_top + li_space + lc)
    n_diff = (n_strap_low[0], n_strap_low[0] + wn)
    n_licon_low = n_diff[0] + v("diff_enc_licon")
    n_licon_high = n_strap_low[1] + li_space + enc
    n_strap_high = (n_licon_high + enc, n_licon_high + lc + enc)
    assert n_diff[1] >= n_licon_high + lc + v("diff_enc_licon") - 1e-9, "n fingers too narrow"

    p_strap_high = (rail_li_low - li_space - lc, rail_li_low - li_space)
    p_licon = p_strap_high[0] - li_space - enc - lc
    p_strap_low = (p_licon - enc - li_space - lc, p_licon - enc - li_space)
    pin_row = (n_strap_high[1] + li_space, p_strap_low[0] - li_space)

    # the pins must hold a whole mcon on the horizontal track that crosses them
    track = v("met1_y_offset") + v("met1_y_pitch") * 3
    half = v("mcon_size") / 2
    assert pin_row[0] <= track - half + 1e-9 and track + half <= pin_row[1] + 1e-9
    poly_licon_y = pin_row[0]
    pad = (poly_licon_y - v("poly_enc_licon"), poly_licon_y + lc + v("poly_enc_licon"))

    # p diffusion hangs from hd's highest p edge
    p_diff_low = v("pdiff_y_high") - wk
    assert p_diff_low <= p_licon - v("diff_enc_licon") + 1e-9
    u_bar = (p_diff_low - v("poly_diff_space") - gl, p_diff_low - v("poly_diff_space"))
    assert u_bar[0] - pad[1] >= v("poly_space") - 1e-9

    # strips: p row
    s3 = Strip(lay, edge, [("c", "t0"), ("g", "PRE"), ("c", "t1", 2 * v("diff_past_poly")), ("g", "D1"),
                           ("c", "t2"), ("g", "D2"), ("c", "t3")])
    s2 = Strip(lay, s3.x1 + v("diff_space"), [("c", "s0"), ("g", "C1"), ("c", "s1"),
                                               ("g", "C2"), ("c", "s2")])
    s1 = Strip(lay, s2.x1 + v("diff_space"), [("c", "q0"), ("g", "B1"), ("c", "q1"),
                                               ("g", "B2"), ("c", "q2"), ("g", "A1"),
                                               ("c", "q3"), ("g", "A2"), ("c", "q4")])
    assert s1.x1 + edge <= lay.width + 1e-9, "p row does not fit"

    # strips: n row
    n2 = Strip(lay, edge, [("c", "u0"), ("g", "FL"), ("c", "u1"), ("g", "FR"), ("c", "u2")])
    n1b = Strip(lay, n2.x1 + v("diff_space"), [("c", "y0"), ("g", "Dn"), ("c", "f0", 0.29),
                                                ("g", "Cn"), ("c", "y1")])
    start_a = s1.gate["B1"] - v("licon_gate_space") - lc - v("diff_enc_licon_end")
    n1a = Strip(lay, start_a, [("c", "y2"), ("g", "Bn"), ("c", "f1"), ("g", "An"), ("c", "y3")])
    assert n2.gate["FL"] == s3.gate["PRE"]
    assert n1a.gate["Bn"] == s1.gate["B1"]

    # diffusion
    for strip in (n2, n1b, n1a):
        lay.rect("diff", strip.x0, n_diff[0], strip.x1, n_diff[1])
    step = s3.gate["PRE"] + gl + v("diff_past_poly")
    assert step + v("diff_past_poly") <= s3.gate["D1"] + 1e-9
    lay.rect("diff", s3.x0, p_diff_low, step, p_diff_low + wpre)
    lay.rect("diff", step, p_diff_low, s3.x1, p_diff_low + wk)
    for strip in (s2, s1):
        lay.rect("diff", strip.x0, p_diff_low, strip.x1, p_diff_low + wk)

    # contacts on diffusion, with their li1 columns
    def n_contact(x, kind):
        if kind in ("low", "both"):
            lay.licon(x, n_licon_low)
        if kind in ("high", "both"):
            lay.licon(x, n_licon_high)
        bottom = n_strap_low[0] if kind != "high" else n_licon_high - enc
        top = n_strap_high[1] if kind != "low" else n_licon_low + lc + enc
        lay.rect("li1", x, bottom, x + lc, top)

    n_contact(n2.contact["u0"], "high")
    n_contact(n2.contact["u2"], "both")
    x = n2.contact["u1"]
    lay.licon(x, n_licon_low)
    lay.rect("li1", x, 0, x + lc, n_licon_low + lc + enc)
    for strip in (n1b, n1a):
        for name, x in strip.contact.items():
            n_contact(x, "high" if name.startswith("y") else "low")

    def p_contact(x, down, top=None):
        lay.licon(x, p_licon)
        if down:
            lay.rect("li1", x, p_strap_low[0], x + lc, p_licon + lc + enc)
        else:
            lay.rect("li1", x, p_licon - enc, x + lc, top or p_strap_high[1])

    p_contact(s3.contact["t0"], False, rail_li_low + 0.01)
    p_contact(s1.contact["q3"], False, rail_li_low + 0.01)
    for x in (s3.contact["t1"], s3.contact["t3"], s2.contact["s0"], s2.contact["s2"],
              s1.contact["q1"]):
        p_contact(x, False)
    for x in (s3.contact["t2"], s2.contact["s1"], s1.contact["q0"], s1.contact["q2"],
              s1.contact["q4"]):
        p_contact(x, True)

    # li1 straps
    lay.rect("li1", s3.contact["t2"], p_strap_low[0], s2.contact["s1"] + lc, p_strap_low[1])
    lay.rect("li1", s1.contact["q0"], p_strap_low[0], s1.contact["q4"] + lc, p_strap_low[1])
    lay.rect("li1", s3.contact["t1"], p_strap_high[0], s3.contact["t3"] + lc, p_strap_high[1])
    lay.rect("li1", s2.contact["s0"], p_strap_high[0], s1.contact["q1"] + lc, p_strap_high[1])
    lay.rect("li1", n2.contact["u0"], n_strap_high[0], n2.contact["u2"] + lc, n_strap_high[1])
    # the ends reach past their licons, which the strap covers by only 0.04 below
    lay.rect("li1", n2.contact["u2"] - enc, n_strap_low[0], n1a.contact["f1"] + lc + enc,
             n_strap_low[1])
    y_left = n2.contact["u2"] + lc + li_space
    lay.rect("li1", y_left, n_strap_high[0], n1a.contact["y3"] + lc, n_strap_high[1])

    # Y: down from t1 through the pin row to the n strap
    t1 = s3.contact["t1"]
    lay.rect("li1", t1, pin_row[0], t1 + lc, p_licon)
    lay.rect("li1", y_left, n_strap_high[1] - 0.01, y_left + lc, pin_row[1])

    # gates: p fingers with their U bars, n gates, and the legs between
    n_poly = (n_diff[0] - v("poly_past_diff"), n_diff[1])
    p_top_keeper = p_diff_low + wk + v("poly_past_diff")
    for g in ("FL", "FR"):
        lay.rect("poly", n2.gate[g], n_poly[0], n2.gate[g] + gl, pad[1])
    lay.rect("poly", s3.gate["PRE"], pad[0], s3.gate["PRE"] + gl,
             p_diff_low + wpre + v("poly_past_diff"))
    for left, right in (("D1", "D2"), ("C1", "C2"), ("B1", "B2"), ("A1", "A2")):
        strip = s3 if left[0] == "D" else s2 if left[0] == "C" else s1
        x_left, x_right = strip.gate[left], strip.gate[right]
        for xg in (x_left, x_right):
            lay.rect("poly", xg, u_bar[0], xg + gl, p_top_keeper)
        lay.rect("poly", x_left, u_bar[0], x_right + gl, u_bar[1])
    for g, strip in (("Dn", n1b), ("Cn", n1b), ("Bn", n1a), ("An", n1a)):
        lay.rect("poly", strip.gate[g], n_poly[0], strip.gate[g] + gl, pad[0] + 0.01)

    # pads, poly contacts and pins on the pin row
    poly_enc = v("poly_enc_licon_end")
    npc_enc = v("npc_enc_licon")
    lay.rect("npc", 0, poly_licon_y - npc_enc, lay.width, poly_licon_y + lc + npc_enc)

    def pin_at(net, licon_x, pad_x0, pad_x1, pin_x0, leg_x=None):
        lay.rect("poly", min(pad_x0, licon_x - poly_enc), pad[0], max(pad_x1, licon_x + lc + poly_enc),
                 pad[1])
        if leg_x is not None:
            lay.rect("poly", leg_x, pad[1] - 0.01, leg_x + gl, u_bar[1])
        lay.licon(licon_x, poly_licon_y)
        lay.pin(net, pin_x0, pin_row[0], pin_x0 + v("pin_min_width"), pin_row[1])

    clk_licon = s3.gate["PRE"] - 0.075
    pin_at("CLK", clk_licon, n2.gate["FL"], n2.gate["FR"] + gl, edge - 0.05)
    d_licon = n1b.gate["Dn"] - 0.02
    pin_at("D", d_licon, s3.gate["D2"], n1b.gate["Dn"] + gl, d_licon - 0.085, s3.gate["D2"])
    c_licon = s2.gate["C1"] + 0.005
    pin_at("C", c_licon, n1b.gate["Cn"], s2.gate["C1"] + gl, c_licon - 0.08, s2.gate["C1"])
    b_licon = s1.gate["B1"] - 0.05
    pin_at("B", b_licon, s1.gate["B1"], s1.gate["B1"] + gl, b_licon + 0.25 - 0.51, s1.gate["B1"])
    a_licon = n1a.gate["An"] + 0.11
    pin_at("A", a_licon, n1a.gate["An"], s1.gate["A1"] + gl, a_licon - 0.16, s1.gate["A1"])

    # Y pin between the CLK and D pins
    y_pin_x0 = edge - 0.05 + v("pin_min_width") + li_space
    lay.pin("Y", y_pin_x0, pin_row[0], y_left + lc, pin_row[1])

    lay.write(out_path)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2])
