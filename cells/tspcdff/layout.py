#!/usr/bin/env python3
"""Layout of the true single-phase clock register, dp_tspcdff_1."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from dense_pulse.draw import Cell, Strip, size_table_devices, snap  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
SITES = {"dp_tspcdff_1": 22}
# Magic keeps poly licons this far from p diffusion (licon.9 + psdm.5a); the template lacks it
PC_PDIFF_SPACE = 0.235
# the pads that stand beside their gate keep their licon this far from it: the inverters'
# pads over their shared VGND contact, and the MNO pad over its own
INVERTER_PAD_CLEAR = 0.03
MNO_PAD_CLEAR = 0.18

# n rows left to right: each device with the nodes on its left and right
N_ROW = (("MND", "x", "VGND"), ("MNC2", "VGND", "n2"), ("MNC2", "n2", "VGND"), ("MNC2", "VGND", "n2"),
         ("MNX", "n2", "y"), ("MNX", "y", "n2"), ("MNX", "n2", "y"),
         ("MNYA", "n4a", "n3a"), ("MNC3A", "n3a", "qb"), ("MNC3B", "qb", "n3b"), ("MNYB", "n3b", "n4b"),
         ("MNCDB", "n4b", "VGND"), ("MNCDA", "VGND", "n4a"),
         ("MNI2", "clkd", "VGND"), ("MNI1", "VGND", "clkb"), ("MNO", "VGND", "Q"))


def devices(cell):
    return size_table_devices(HERE / f"{cell}.sizes.toml")


def check_devices(dev):
    """The size table must be the one this plan is drawn for."""
    fingers = {"MNO": 1, "MND": 1, "MNC2": 3, "MNX": 3, "MNI1": 1, "MNI2": 1,
               "MNC3A": 1, "MNC3B": 1, "MNYA": 1, "MNYB": 1, "MNCDA": 1, "MNCDB": 1,
               "MPO": 2, "MPY": 2, "MPP": 1, "MPD": 1, "MPC": 1, "MPK": 1, "MPI1": 1, "MPI2": 1}
    assert sorted(dev) == sorted(fingers), sorted(dev)
    for name, count in fingers.items():
        assert dev[name]["fingers"] == count, name
    wn = dev["MND"]["finger_w"]
    wn2 = dev["MNX"]["finger_w"]
    wn3 = dev["MNC3A"]["finger_w"]
    wp = dev["MPO"]["finger_w"]
    w_narrow = dev["MPP"]["finger_w"]
    assert all(dev[n]["finger_w"] == wn for n in ("MNO", "MNI1", "MNI2")), "n fingers differ"
    assert dev["MNC2"]["finger_w"] == wn2 > wn, "second stage fingers differ"
    assert all(dev[n]["finger_w"] == wn3 for n in ("MNC3B", "MNYA", "MNYB", "MNCDA", "MNCDB")), \
        "third stage fingers differ"
    assert all(dev[n]["finger_w"] == wp for n in ("MPY", "MPD", "MPC")), "p fingers differ"
    assert all(dev[n]["finger_w"] == w_narrow < wp for n in ("MPK", "MPI1", "MPI2"))
    nets = {"MNO": ("Q", "qb", "VGND"), "MND": ("x", "D", "VGND"), "MNC2": ("n2", "CLK", "VGND"),
            "MNX": ("y", "x", "n2"), "MNI1": ("clkb", "CLK", "VGND"), "MNI2": ("clkd", "clkb", "VGND"),
            "MNC3A": ("qb", "CLK", "n3a"), "MNYA": ("n3a", "y", "n4a"), "MNCDA": ("n4a", "clkd", "VGND"),
            "MNC3B": ("qb", "CLK", "n3b"), "MNYB": ("n3b", "y", "n4b"), "MNCDB": ("n4b", "clkd", "VGND"),
            "MPO": ("Q", "qb", "VPWR"), "MPY": ("qb", "y", "VPWR"), "MPP": ("y", "CLK", "VPWR"),
            "MPD": ("p1", "D", "VPWR"), "MPC": ("x", "CLK", "p1"), "MPK": ("x", "y", "p1"),
            "MPI1": ("clkb", "CLK", "VPWR"), "MPI2": ("clkd", "clkb", "VPWR")}
    for name, (drain, gate, source) in nets.items():
        d = dev[name]
        assert (d["drain"], d["gate"], d["source"]) == (drain, gate, source), name
    for name, left, right in N_ROW:
        assert {left, right} == {dev[name]["drain"], dev[name]["source"]}, name
    return wn, wn2, wn3, wp, w_narrow


class Drawer:
    """Rectangles on the 5 nm grid by layer name, contacts and pads."""

    def __init__(self, lay):
        self.lay = lay
        v = lay.v
        self.lc, self.gl = v("licon_size"), v("gate_min_l")
        self.enc, self.pe, self.pee = v("li_enc_licon_end"), v("poly_enc_licon"), v("poly_enc_licon_end")
        self.ms, self.me, self.mee = v("mcon_size"), v("met1_enc_mcon"), v("met1_enc_mcon_end")

    def rect(self, layer, x0, y0, x1, y1):
        self.lay.rect(layer, snap(x0), snap(y0), snap(x1), snap(y1))

    def li(self, x0, y0, x1, y1):
        self.rect("li1", x0, y0, x1, y1)

    def poly(self, x0, y0, x1, y1):
        self.rect("poly", x0, y0, x1, y1)

    def licon(self, x, y):
        self.lay.licon(snap(x), snap(y))

    def mcon(self, x, y, vertical=False):
        """mcon with its lower left corner at x, y, and its met1 landing."""
        ex, ey = (self.me, self.mee) if vertical else (self.mee, self.me)
        self.rect("mcon", x, y, x + self.ms, y + self.ms)
        self.rect("met1", x - ex, y - ey, x + self.ms + ex, y + self.ms + ey)

    def gate_pad(self, gate, y, vertical_li=False):
        """Poly licon centred on a gate column, its poly pad and its li1."""
        x = snap(gate + self.gl / 2 - self.lc / 2)
        self.licon(x, y)
        self.poly(x - self.pe, y - self.pee, x + self.lc + self.pe, y + self.lc + self.pee)
        if vertical_li:
            self.li(x, y - self.enc, x + self.lc, y + self.lc + self.enc)
        else:
            self.li(x - self.enc, y, x + self.lc + self.enc, y + self.lc)
        return x


def draw(cell_name, out_path):
    lay = Cell(cell_name, SITES[cell_name])
    wn, wn2, wn3, wp, w_narrow = check_devices(devices(cell_name))
    d = Drawer(lay)
    v = lay.v
    lc, gl, enc, ls = d.lc, d.gl, d.enc, v("li_space")
    gap, end = v("licon_gate_space"), v("diff_enc_licon_end")
    ps, pds = v("poly_space"), v("poly_diff_space")
    m1s = v("met1_space")
    pin_w = v("pin_min_width")
    edge = v("diff_space") / 2
    npc = v("npc_enc_licon")

    # vertical plan: the n rows sit low so that a li1 track (T0) runs just above their
    # contacts; the stack nodes n2 and n4a then cross under the drains in met1, as pe4di's do
    rail_li = v("rail_li1_width") / 2
    rail_li_low = lay.height - rail_li
    n_diff = (snap(rail_li + ls), snap(rail_li + ls + wn))
    n_wide = (n_diff[0], snap(n_diff[0] + wn2))
    n_third = (n_diff[0], snap(n_diff[0] + wn3))
    n_licon = snap(n_diff[0] + enc)
    assert n_licon + lc + v("diff_enc_licon") <= n_diff[1] + 1e-9, "n fingers too narrow"
    n_li = (snap(n_licon - enc), snap(n_licon + lc + enc))
    link_y = snap(v("rail_met1_width") / 2 + m1s + d.me)
    assert n_li[0] <= link_y and link_y + d.ms <= n_li[1] + 1e-9
    t0 = (snap(n_li[1] + ls), snap(n_li[1] + ls + lc))

    track = v("met1_y_offset") + v("met1_y_pitch") * 3
    pin_row = (snap(track - d.ms / 2 - 0.01), snap(track + d.ms / 2 + 0.01))
    assert pin_row[0] - t0[1] >= ls - 1e-9, "T0 track touches the pin row"
    band = (pin_row[0], snap(pin_row[0] + lc))
    pad_y = (snap(band[0] - d.pee), snap(band[1] + d.pee))
    n_top = max(n_wide[1], n_third[1])
    assert band[0] - n_top >= v("poly_licon_diff_space") - 1e-9
    assert pad_y[0] - n_top >= pds - 1e-9
    assert v("nsdm_y_high") - n_top >= v("implant_enc_diff") - 1e-9

    p_top = v("pdiff_y_high")
    wide = (snap(p_top - wp), p_top)
    narrow = (snap(p_top - w_narrow), p_top)
    p_licon = snap(rail_li_low - ls - enc - lc)
    assert p_licon >= narrow[0] + v("diff_enc_licon") - 1e-9
    assert p_licon + lc + v("diff_enc_licon") <= p_top + 1e-9
    p_li = (snap(p_licon - enc), snap(p_licon + lc + enc))
    c_track = (snap(p_li[0] - ls - lc), snap(p_li[0] - ls))
    assert c_track[0] - pin_row[1] >= ls - 1e-9, "C track touches the pin row"
    comb = (snap(wide[0] - pds - gl), snap(wide[0] - pds))
    assert comb[0] - pad_y[1] >= ps - 1e-9, "gate pads touch the combs"
    n_poly_low = snap(n_diff[0] - v("poly_past_diff"))
    p_poly_high = snap(p_top + v("poly_past_diff"))
    assert n_poly_low >= ps / 2 - 1e-9, "poly too close to the row below"
    assert lay.height - p_poly_high >= ps / 2 - 1e-9, "poly too close to the row above"

    # two more poly contact levels above the pin row pads: B, as close under the wide p row
    # as Magic allows, for MPP; and one under the narrow MPK for its gate
    b_licon = snap(wide[0] - PC_PDIFF_SPACE - lc)
    assert b_licon - band[1] < ls, "level B is meant to be reached from the pin row"
    k_licon = snap(pad_y[1] + ps + d.pe)
    assert k_licon + lc <= narrow[0] - PC_PDIFF_SPACE + 1e-9
    strap_b = (snap(b_licon - d.me), snap(b_licon + lc + d.me))
    strap_c = (snap(c_track[0] - d.me), snap(c_track[1] + d.me))
    strap_p = (snap(p_li[0] - d.me), snap(p_li[0] + d.ms + d.me))
    assert lay.height - v("rail_met1_width") / 2 - strap_p[1] >= m1s - 1e-9
    assert strap_c[0] - strap_b[1] >= m1s - 1e-9

    # n rows: the first stage and the second, whose three MNC2 and three MNX fingers sit
    # side by side; after a break the third stage as two chains A and B that share qb, with
    # the two MNCD fingers folded about VGND at its end; then the two clock inverters and
    # MNO; the contacts either side of the first MNC2 are wide enough for the steps of the n
    # and the p diffusion
    step_contact = snap(pds + v("diff_past_poly"))
    first = [("c", "x"), ("g", "MND"), ("c", "g1", step_contact), ("g", "MNC2a"),
             ("c", "n2a", step_contact), ("g", "MNC2b"), ("c", "g3"), ("g", "MNC2c"), ("c", "n2b"),
             ("g", "MNXa"), ("c", "y"), ("g", "MNXb"), ("c", "n2c"), ("g", "MNXc"), ("c", "y2")]
    ns1 = Strip(lay, edge, first)
    ns2 = Strip(lay, snap(ns1.x1 + v("diff_space")),
                [("c", "n4l"), ("g", "MNYA"), ("c", "i3a"), ("g", "MNC3A"), ("c", "qb"),
                 ("g", "MNC3B"), ("c", "i3b"), ("g", "MNYB"), ("c", "i4b"), ("g", "MNCDB"),
                 ("c", "g5"), ("g", "MNCDA"), ("c", "n4r")])
    c = dict(ns1.contact, **ns2.contact)
    g = dict(ns1.gate, **ns2.gate)
    n_step = snap(g["MNC2a"] - v("diff_past_poly"))
    assert n_step >= g["MND"] + gl + pds - 1e-9

    # qb leaves the third stage along T0 and crosses the inverters in met1 at T0's height,
    # which must clear the n4a link below
    qb_mcon = snap(c["n4r"] + lc + d.mee + m1s + d.mee)

    # inverters: the pad of MNI2 (clkb) on the pin row and that of MNI1 (CLK) under MPI1 both
    # lie over the VGND contact between them, clear of the clkd and clkb risers at the ends
    pad_reach = snap(INVERTER_PAD_CLEAR + lc + d.pe)
    wide_vgnd = snap(pad_reach + ps)
    ns3 = Strip(lay, snap(qb_mcon + lc + ls - end),
                [("c", "clkd"), ("g", "MNI2"), ("c", "g6", wide_vgnd), ("g", "MNI1"), ("c", "clkb")])
    c.update(ns3.contact)
    g.update(ns3.gate)
    assert ns3.x0 - ns2.x1 >= v("diff_space") - 1e-9

    # MNO alone, its pad on the pin row over its VGND contact, reached by qb from T0
    q_ext = snap(c["clkb"] + lc + ls)
    ns4 = Strip(lay, snap(max(q_ext + MNO_PAD_CLEAR - gap - end, ns3.x1 + v("diff_space"))),
                [("c", "g7"), ("g", "MNO"), ("c", "q")])
    c.update(ns4.contact)
    g.update(ns4.gate)
    q_ext = snap(max(q_ext, g["MNO"] - MNO_PAD_CLEAR - lc))

    # p row: MPD, MPC and MPK over MND and the first two MNC2; MPP over the break, its y
    # drain over the last MNX drain, then MPY over MNYA; MPY over MNYB; the p gap over the
    # MNC3 pair and the MNCD pair; MPI2 and MPI1 over their n devices; MPO over MNO with a
    # second finger past its drain
    s1 = Strip(lay, snap(g["MND"] - end - lc - gap),
               [("c", "vdd"), ("g", "MPD"), ("c", "p1", step_contact), ("g", "MPC"),
                ("c", "x", step_contact), ("g", "MPK"), ("c", "p1k")])
    mpp = snap(c["y2"] + lc + gap)
    s2 = Strip(lay, snap(c["y2"] - end),
               [("c", "y"), ("g", "MPP"), ("c", "vdd", snap(g["MNYA"] - mpp - gl)), ("g", "MPY0"),
                ("c", "qb")])
    s3 = Strip(lay, snap(g["MNYB"] - end - lc - gap), [("c", "qb"), ("g", "MPY1"), ("c", "vdd")])
    s4 = Strip(lay, ns3.x0, [("c", "clkd"), ("g", "MPI2"), ("c", "vdd", wide_vgnd), ("g", "MPI1"),
                             ("c", "clkb")])
    s5 = Strip(lay, ns4.x0, [("c", "vdd"), ("g", "MPO0"), ("c", "q"), ("g", "MPO1"), ("c", "vdd2")])
    assert [s1.gate[n] for n in ("MPD", "MPC", "MPK")] == [g["MND"], g["MNC2a"], g["MNC2b"]]
    assert s1.contact["x"] == c["n2a"] and s1.contact["p1k"] == c["g3"]
    assert s2.gate["MPY0"] == g["MNYA"] and s2.contact["y"] == c["y2"]
    assert s3.gate["MPY1"] == g["MNYB"] and s3.contact["qb"] == c["i3b"]
    assert (s4.gate["MPI2"], s4.gate["MPI1"]) == (g["MNI2"], g["MNI1"])
    assert s4.contact["clkd"] == c["clkd"] and s4.contact["clkb"] == c["clkb"]
    assert s5.gate["MPO0"] == g["MNO"] and s5.contact["q"] == c["q"]
    for a, b in ((s1, s2), (s2, s3), (s3, s4), (s4, s5)):
        assert b.x0 - a.x1 >= v("diff_space") - 1e-9
    step1 = snap(s1.gate["MPK"] - pds)
    assert step1 - v("diff_past_poly") >= s1.gate["MPC"] + gl - 1e-9
    step2 = snap(s2.gate["MPP"] + gl + pds)
    assert step2 + v("diff_past_poly") <= s2.gate["MPY0"] + 1e-9

    # pins on the pin row: D over the MND pad, CLK left of the MNYA pad under the MPP
    # contact, Q over the MNO drain
    d_pad = snap(g["MND"] + gl / 2 - lc / 2)
    d_pin = (snap(d_pad + lc + enc - pin_w), snap(d_pad + lc + enc))
    assert d_pin[0] >= ls / 2 - 1e-9
    y_pad = snap(g["MNYA"] + gl / 2 - lc / 2)
    clk_pin = (snap(c["n2c"] + lc + ls), snap(c["n2c"] + lc + ls + pin_w))
    assert y_pad - clk_pin[1] >= ls - 1e-9, "CLK pin touches the MNYA pad"
    mpp_pad = snap(mpp + gl / 2 - lc / 2)
    assert clk_pin[0] <= mpp_pad and mpp_pad + lc <= clk_pin[1]
    clk_riser = snap(max(mpp_pad, c["y2"] + lc + ls))
    assert y_pad - (clk_riser + lc) >= ls - 1e-9
    q_pin = (snap(q_ext + lc + ls), snap(q_ext + lc + ls + pin_w))
    assert q_pin[0] <= c["q"] and c["q"] + lc <= q_pin[1]
    right = max(s5.x1 + edge, q_pin[1] + ls / 2)
    assert right <= lay.width + 1e-9, "row does not fit"

    lay.frame()

    # diffusion
    lay.rect("diff", ns1.x0, n_diff[0], n_step, n_diff[1])
    lay.rect("diff", n_step, n_wide[0], ns1.x1, n_wide[1])
    lay.rect("diff", ns2.x0, n_third[0], ns2.x1, n_third[1])
    for strip in (ns3, ns4):
        lay.rect("diff", strip.x0, n_diff[0], strip.x1, n_diff[1])
    lay.rect("diff", s1.x0, wide[0], step1, wide[1])
    lay.rect("diff", step1, narrow[0], s1.x1, narrow[1])
    lay.rect("diff", s2.x0, narrow[0], step2, narrow[1])
    lay.rect("diff", step2, wide[0], s2.x1, wide[1])
    lay.rect("diff", s3.x0, wide[0], s3.x1, wide[1])
    lay.rect("diff", s4.x0, narrow[0], s4.x1, narrow[1])
    lay.rect("diff", s5.x0, wide[0], s5.x1, wide[1])

    # n contacts: VGND to the rail, n2 and n4a to their met1 links, the inner nodes of the
    # chains on their own, drains up to T0
    for name, x in c.items():
        d.licon(x, n_licon)
        if name.startswith("g"):
            d.li(x, 0, x + lc, n_li[1])
        elif name.startswith("i"):
            d.li(x, n_li[0], x + lc, n_li[1])
        elif name.startswith("n"):
            d.li(x, n_li[0], x + lc, n_li[1])
            d.mcon(x, link_y)
        else:
            d.li(x, n_li[0], x + lc, t0[1])
    for a, b in (("n2a", "n2c"), ("n4l", "n4r")):
        d.rect("met1", c[a] - d.mee, link_y - d.me, c[b] + lc + d.mee, link_y + d.ms + d.me)

    # p contacts: VPWR to the rail, the others on their own li1
    for strip in (s1, s2, s3, s4, s5):
        for name, x in strip.contact.items():
            d.licon(x, p_licon)
            top = rail_li_low + 0.01 if name.startswith("vdd") else p_li[1]
            d.li(x, p_li[0], x + lc, top)

    # gates: n fingers up to their pads or straight into the p row
    straight = ("MND", "MNC2a", "MNYA", "MNYB", "MNI2", "MNI1", "MNO")
    for name, x in g.items():
        d.poly(x, n_poly_low, x + gl, p_poly_high if name in straight else pad_y[1])
    for name, x in s1.gate.items():
        if name != "MPK":
            d.poly(x, comb[0], x + gl, p_poly_high)
    d.poly(s5.gate["MPO1"], comb[0], s5.gate["MPO1"] + gl, p_poly_high)

    # combs under the p row: y (both MPY), qb (both MPO)
    d.poly(g["MNYA"], comb[0], g["MNYB"] + gl, comb[1])
    d.poly(g["MNO"], comb[0], s5.gate["MPO1"] + gl, comb[1])

    # pads on the pin row: bars over the three MNC2, the three MNX, the MNC3 pair and the
    # MNCD pair, the others on their own gates
    for left, right_gate, x in (("MNC2a", "MNC2c", c["g3"]), ("MNXa", "MNXc", c["y"]),
                                ("MNC3A", "MNC3B", c["qb"]), ("MNCDB", "MNCDA", c["g5"])):
        d.licon(x, band[0])
        d.poly(g[left], pad_y[0], g[right_gate] + gl, pad_y[1])
        d.li(x - enc, band[0], x + lc + enc, band[1])
    d.gate_pad(g["MND"], band[0])
    d.gate_pad(g["MNYA"], band[0], vertical_li=True)
    lay.rect("npc", 0, snap(band[0] - npc), lay.width, snap(band[1] + npc))

    # MPP on level B, in the break between the n rows
    d.gate_pad(mpp, b_licon)
    d.poly(mpp, b_licon, mpp + gl, p_poly_high)
    d.rect("npc", mpp_pad - npc, band[1] + npc, mpp_pad + lc + npc, b_licon + lc + npc)

    # MPK: its gate comes down to a pad over the CLK bar, which joins the y C track
    k_gate = s1.gate["MPK"]
    k_x = c["g3"]
    d.licon(k_x, k_licon)
    d.poly(k_gate, k_licon - d.pe, k_x + lc + d.pee, k_licon + lc + d.pe)
    d.poly(k_gate, k_licon - d.pe, k_gate + gl, p_poly_high)
    d.li(k_x - enc, k_licon, k_x + lc + enc, c_track[1])
    d.rect("npc", k_x - npc, band[1] + npc, k_x + lc + npc, k_licon + lc + npc)
    assert g["MNXa"] - (k_x + lc + d.pee) >= ps - 1e-9
    assert k_x - enc - (c["n2a"] + lc) >= ls - 1e-9

    # x: MND drain along T0 under the CLK bar contact, up to the MPC drain on one side and
    # the MNX bar on the other
    d.li(c["x"], t0[0], c["n2b"] + lc, t0[1])
    d.li(c["n2a"], t0[0], c["n2a"] + lc, p_li[1])
    d.li(c["n2b"], t0[0], c["n2b"] + lc, band[1])
    d.li(c["n2b"], band[0], c["y"] + lc + enc, band[1])
    assert c["n2b"] - (c["g3"] + lc + enc) >= ls - 1e-9
    assert c["g3"] - enc - (c["n2a"] + lc) >= ls - 1e-9

    # p1: the two ends of the MPD, MPC, MPK strip meet over the x drain in met1
    p1_mcon = snap(max(s1.contact["p1"], d_pin[1] + d.mee))
    d.li(s1.contact["p1"], p_li[0], p1_mcon + lc, p_li[1])
    assert s1.contact["x"] - (p1_mcon + lc) >= ls - 1e-9
    d.mcon(p1_mcon, p_li[0])
    d.mcon(s1.contact["p1k"], p_li[0])
    p1_strap = (snap(p1_mcon - d.mee), snap(s1.contact["p1k"] + lc + d.mee))
    d.rect("met1", p1_strap[0], strap_p[0], p1_strap[1], strap_p[1])

    # y: the MNX drains along T0 to the MNYA pad, a riser to the C track, which takes the
    # MPK gate and the MPP drain
    y_riser = c["n2c"]
    d.li(c["y"], t0[0], y_pad + lc, t0[1])
    d.li(y_pad, t0[0], y_pad + lc, band[1] + enc)
    d.li(y_riser, t0[0], y_riser + lc, c_track[1])
    d.li(k_x - enc, c_track[0], c["y2"] + lc, c_track[1])
    d.li(c["y2"], c_track[0], c["y2"] + lc, p_li[1])
    assert y_riser - (c["y"] + lc + enc) >= ls - 1e-9

    # qb: the shared drain of the MNC3 pair along T0, up to the MPY drains, which are joined
    # over the p gap, and on in met1 at T0's height to the MNO pad
    d.li(c["qb"], t0[0], qb_mcon + lc, t0[1])
    d.li(c["i3b"], t0[0], c["i3b"] + lc, p_li[1])
    d.li(s2.contact["qb"], p_li[0], s3.contact["qb"] + lc, p_li[1])
    d.mcon(qb_mcon, t0[0])
    d.mcon(q_ext, t0[0])
    d.rect("met1", qb_mcon - d.mee, t0[0] - d.me, q_ext + lc + d.mee, t0[1] + d.me)
    o_pad = snap(q_ext - d.pe)
    d.licon(q_ext, band[0])
    d.poly(o_pad, pad_y[0], g["MNO"] + gl, pad_y[1])
    d.li(q_ext, t0[0], q_ext + lc, band[1] + enc)
    assert o_pad - (g["MNI1"] + gl) >= ps - 1e-9
    assert q_ext - (c["clkb"] + lc) >= ls - 1e-9
    assert c["q"] - (q_ext + lc) >= ls - 1e-9
    assert t0[0] - n_li[1] >= ls - 1e-9

    # Q: the MNO drain rises to the MPO drain through the pin
    d.li(c["q"], n_li[0], c["q"] + lc, p_li[1])

    # clkd: the MNCD bar rises to the C track, which runs to the MNI2 and MPI2 drains
    d.li(c["g5"], band[0], c["g5"] + lc, c_track[1])
    d.li(c["g5"], c_track[0], c["clkd"] + lc, c_track[1])
    d.li(c["clkd"], n_li[0], c["clkd"] + lc, p_li[1])
    assert p_li[0] - c_track[1] >= ls - 1e-9

    # clkb: the MNI1 and MPI1 drains, and along the pin row to a pad of MNI2 over the VGND
    # contact
    i2_licon = snap(g["MNI2"] + gl + pad_reach - d.pe - lc)
    d.li(c["clkb"], n_li[0], c["clkb"] + lc, p_li[1])
    d.licon(i2_licon, band[0])
    d.poly(g["MNI2"], pad_y[0], i2_licon + lc + d.pe, pad_y[1])
    d.li(i2_licon, band[0] - enc, i2_licon + lc, band[1] + enc)
    d.li(i2_licon, band[0], c["clkb"] + lc, band[1])
    assert i2_licon - (c["clkd"] + lc) >= ls - 1e-9

    # MNI1: its CLK pad under MPI1, over the VGND contact, met by the CLK met1 on the C track
    i1_licon = snap(g["MNI1"] - pad_reach + d.pe)
    high = snap(narrow[0] - PC_PDIFF_SPACE - lc)
    d.licon(i1_licon, high)
    d.poly(i1_licon - d.pe, high - d.pee, g["MNI1"] + gl, high + lc + d.pee)
    d.li(i1_licon, high - enc, i1_licon + lc, c_track[1])
    d.rect("npc", i1_licon - npc, band[1] + npc, i1_licon + lc + npc, high + lc + npc)
    assert i1_licon - d.pe - (g["MNI2"] + gl) >= ps - 1e-9
    assert g["MNI1"] - (i2_licon + lc + d.pe) >= ps - 1e-9
    assert c["clkb"] - (i1_licon + lc) >= ls - 1e-9
    assert high - d.pee - pad_y[1] >= ps - 1e-9

    # CLK: the pin sits under the MPP contact and rises to the C track past the y drain;
    # the MNC2 bar and the MNC3 pair cannot meet it in li1, so met1 joins them, on level B
    # until past the p1 strap and then on the C track, which runs on to MNI1
    d.li(mpp_pad - enc, b_licon, clk_riser + lc, b_licon + lc)
    d.li(max(mpp_pad - enc, clk_pin[0]), band[0], min(clk_riser + lc, clk_pin[1]), b_licon + lc)
    d.li(clk_riser, b_licon, clk_riser + lc, c_track[1])
    clk2 = c["qb"]
    d.li(clk2, band[0], clk2 + lc, c_track[1])
    clk1 = c["g3"]
    turn = c["n2b"]
    assert turn - d.me - p1_strap[1] >= m1s - 1e-9
    assert clk_pin[0] - (turn + lc + d.me) >= m1s - 1e-9
    d.mcon(clk1, band[0], vertical=True)
    d.rect("met1", clk1 - d.me, band[0], clk1 + lc + d.me, strap_b[1])
    d.rect("met1", clk1 - d.me, strap_b[0], turn + lc + d.me, strap_b[1])
    d.rect("met1", turn - d.me, strap_b[0], turn + lc + d.me, strap_c[1])
    d.mcon(clk_riser, c_track[0])
    d.mcon(clk2, c_track[0])
    d.mcon(i1_licon, c_track[0])
    d.rect("met1", turn - d.me, strap_c[0], i1_licon + lc + d.mee, strap_c[1])

    # pins
    lay.pin("D", d_pin[0], pin_row[0], d_pin[1], pin_row[1])
    lay.pin("CLK", clk_pin[0], pin_row[0], clk_pin[1], pin_row[1])
    lay.pin("Q", q_pin[0], pin_row[0], q_pin[1], pin_row[1])

    lay.write(out_path)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2])
