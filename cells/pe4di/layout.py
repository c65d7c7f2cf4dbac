#!/usr/bin/env python3
"""Layout of the four-bit dynamic-inversion priority cell, dp_pe4di_1."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from dense_pulse.draw import Cell, Strip, size_table_devices, snap  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
SITES = {"dp_pe4di_1": 28}
# Magic keeps poly licons this far from p diffusion (licon.9 + psdm.5a); the template lacks it
PC_PDIFF_SPACE = 0.235


def devices(cell):
    return size_table_devices(HERE / f"{cell}.sizes.toml")


class Plan:
    """Vertical plan of both rows and the offsets around a wide strip's end."""

    def __init__(self, lay, dev):
        v = self.v = lay.v
        self.lay = lay
        lc, ls, enc = v("licon_size"), v("li_space"), v("li_enc_licon_end")
        self.lc, self.gl, self.enc, self.ls = lc, v("gate_min_l"), enc, ls
        self.pe, self.pee = v("poly_enc_licon"), v("poly_enc_licon_end")
        self.ps, self.pld = v("poly_space"), v("poly_licon_diff_space")

        self.w_stack = dev["MND0"]["finger_w"]
        self.w_nor = dev["MNN0"]["finger_w"]
        self.w_wide = dev["MPN0"]["finger_w"]
        self.w_narrow = dev["MPP0"]["finger_w"]
        for k in range(4):
            assert dev[f"MND{k}"]["finger_w"] == self.w_stack
            assert dev[f"MNX{k}"]["finger_w"] == self.w_nor
            assert dev[f"MPX{k}"]["finger_w"] == self.w_wide
            assert dev[f"MPK{k}"]["finger_w"] == self.w_narrow
            assert dev[f"MPP{k}"]["finger_w"] == self.w_narrow
        assert all(dev[f"MNZ{k}"]["finger_w"] == self.w_stack for k in (1, 2, 3))
        assert dev["MNF"]["finger_w"] == self.w_stack and dev["MNF"]["fingers"] == 2
        assert all(d["fingers"] == 1 for n, d in dev.items() if n != "MNF")

        # pin band on the horizontal met1 track between the rows
        track = v("met1_y_offset") + v("met1_y_pitch") * 3
        half = v("mcon_size") / 2
        self.pin = (snap(track - half - 0.01), snap(track + half + 0.01))
        self.band = (self.pin[0], snap(self.pin[0] + lc))
        self.band_pad = (snap(self.band[0] - self.pe), snap(self.band[1] + self.pe))

        # n row: stack and NOR strips share the bottom edge above the rail
        rail = v("rail_li1_width") / 2
        bottom = snap(rail + ls)
        self.stack = (bottom, snap(bottom + self.w_stack))
        self.nor = (bottom, snap(bottom + self.w_nor))
        assert self.band[0] - self.stack[1] >= self.pld - 1e-9
        self.n_high = (snap(self.pin[0] - ls - lc), snap(self.pin[0] - ls))
        self.n_licon_high = snap(self.n_high[1] - enc - lc)
        self.n_licon_low = snap(bottom + enc)
        assert self.n_licon_high + lc + v("diff_enc_licon") <= self.stack[1] + 1e-9
        assert self.n_licon_low + lc + enc + ls <= self.n_high[0] + 1e-9

        # p row: wide strips over the p LOW track, narrow ones from hd's top edge
        self.p_top = v("pdiff_y_high")
        self.wide = (snap(self.p_top - self.w_wide), self.p_top)
        self.narrow = (snap(self.p_top - self.w_narrow), self.p_top)
        self.p_low = (snap(self.pin[1] + ls), snap(self.pin[1] + ls + lc))
        self.p_licon = (snap(self.wide[0] - self.pld - lc), snap(self.wide[0] - self.pld))
        assert self.p_licon[0] >= self.band[1] + ls - 1e-9
        self.p_licon_wide = snap(self.p_low[1] + ls + enc)
        assert self.p_licon_wide >= self.wide[0] + v("diff_enc_licon") - 1e-9
        self.p_licon_narrow = snap(self.narrow[0] + v("diff_enc_licon"))
        self.high = (snap(self.p_licon_wide + lc + enc + ls),
                     snap(self.p_licon_wide + lc + enc + ls + lc))
        self.rail_low = snap(lay.height - rail)
        assert self.high[1] + ls <= self.rail_low + 1e-9

        # MID track under the narrow strips, keeper pads in the strip gaps
        self.pc_pdiff = PC_PDIFF_SPACE
        self.mid = (snap(self.narrow[0] - self.pc_pdiff - lc), snap(self.narrow[0] - self.pc_pdiff))
        assert self.mid[1] + ls <= self.p_licon_narrow - enc + 1e-9
        self.mid_pad = (snap(self.mid[0] - self.pe), snap(self.mid[1] + self.pe))
        self.k_licon = self.p_low
        self.k_pad = (snap(self.p_low[0] - self.pee), snap(self.p_low[1] + self.pee))
        self.k_bar = (snap(self.k_pad[1] - self.gl), self.k_pad[1])
        self.arm = (snap(self.stack[1] + v("poly_diff_space")),
                    snap(self.stack[1] + v("poly_diff_space") + self.gl))
        assert self.arm[0] < self.band_pad[0] and self.k_pad[0] - self.arm[1] >= self.ps - 1e-9
        self.u_bar = (snap(self.narrow[0] - v("poly_diff_space") - self.gl),
                      snap(self.narrow[0] - v("poly_diff_space")))
        npc = v("npc_enc_licon")
        self.npc_top = snap(self.wide[0] - v("npc_gate_space"))
        assert self.p_licon[1] + npc <= self.npc_top + 1e-9

        # met1 tracks: n side (stack links, x2 link), p side (N and CLK lines)
        ms, me, m1s, m1w = v("mcon_size"), v("met1_enc_mcon"), v("met1_space"), v("met1_width")
        self.ms, self.me, self.mee = ms, me, v("met1_enc_mcon_end")
        rail_m1 = v("rail_met1_width") / 2
        self.m1_a = snap(rail_m1 + m1s + me)
        self.m1_b = snap(self.m1_a + ms + me + m1s + me)
        assert self.m1_a >= self.n_licon_low - enc and self.m1_a + ms <= self.n_licon_low + lc + enc
        self.n_line = (snap(self.mid[0] - me - m1s - m1w), snap(self.mid[0] - me - m1s))
        self.clk_line = (snap(self.p_low[1] + me + m1s), snap(self.p_low[1] + me + m1s + m1w))
        assert self.n_line[1] >= self.p_low[0] - me

        # offsets from the end edge of a wide strip, positive into it
        end = v("diff_enc_licon_end") + lc + v("licon_gate_space")
        self.end = end
        self.u_end_licon = (v("diff_enc_licon_end"), v("diff_enc_licon_end") + lc)
        self.u_gate = (end, end + self.gl)
        self.u_second = (snap(end + self.gl + v("licon_gate_space")),
                         snap(end + self.gl + v("licon_gate_space") + lc))
        self.u_k_licon = (snap(-self.pc_pdiff - lc), snap(-self.pc_pdiff))
        self.u_k_pad = (snap(self.u_k_licon[0] - self.pe), snap(self.u_k_licon[1] + self.pe))
        self.u_ep_low = (snap(self.u_k_licon[0] - enc), self.u_second[1])
        self.u_pin = (snap(self.u_second[1] - v("pin_min_width")), self.u_second[1])
        assert self.u_pin[0] - self.u_end_licon[0] >= 0

    def u_x(self, gap):
        """The narrow strip's x contact, which is the x drop, seen from the wide strip."""
        x1 = snap(-gap - self.end - self.gl - self.v("licon_gate_space"))
        return snap(x1 - self.lc), x1

    def u_x_pad(self, gap):
        x0, x1 = self.u_x(gap)
        return snap(x0 - self.pe), snap(x1 + self.pe)


class Drawer:
    """Thin layer over Cell: rectangles by layer name, contacts, pads."""

    def __init__(self, lay, plan):
        self.lay, self.plan = lay, plan

    def li(self, x0, y0, x1, y1):
        self.lay.rect("li1", snap(x0), snap(y0), snap(x1), snap(y1))

    def poly(self, x0, y0, x1, y1):
        self.lay.rect("poly", snap(x0), snap(y0), snap(x1), snap(y1))

    def m1(self, x0, y0, x1, y1):
        self.lay.rect("met1", snap(x0), snap(y0), snap(x1), snap(y1))

    def licon(self, x, y):
        self.lay.licon(snap(x), snap(y))

    def mcon(self, x, y):
        """mcon with its lower left corner at x, y, and a met1 landing around it."""
        p = self.plan
        self.lay.rect("mcon", snap(x), snap(y), snap(x + p.ms), snap(y + p.ms))
        self.m1(x - p.mee, y - p.me, x + p.ms + p.mee, y + p.ms + p.me)

    def band_pad(self, gate_x, licon_x, vertical=False):
        """Poly licon in the pin band joined to the gate at gate_x."""
        p = self.plan
        sx, sy = (p.pe, p.pee) if vertical else (p.pee, p.pe)
        self.licon(licon_x, p.band[0])
        self.poly(min(gate_x, licon_x - sx), p.band[0] - sy,
                  max(gate_x + p.gl, licon_x + p.lc + sx), p.band[1] + sy)
        self.poly(gate_x, p.stack[1], gate_x + p.gl, p.band[1])

    def npc(self, x0, y0, x1, y1):
        self.lay.rect("npc", snap(x0), snap(y0), snap(x1), snap(y1))


def strips(lay, plan, at):
    """Both rows, left end of every strip given by at."""
    gap = lay.v("diff_past_poly")
    stretch = at["stretch"]
    rows = {
        "Qa": ([("c", "vdd"), ("g", "MPP3"), ("c", "x3"), ("g", "MPK3"), ("c", "k3")],
               plan.narrow),
        "P1": ([("c", "ep3"), ("g", "MPX3"), ("c", "k3"), ("g", "MPN3"),
                ("c", "vdd", 2 * lay.v("licon_gate_space") + plan.lc + stretch["P1"]),
                ("g", "MPN2"), ("c", "k2"), ("g", "MPX2"), ("c", "ep2")], plan.wide),
        "Q2": ([("c", "k2"), ("g", "MPK2"), ("c", "x2"), ("g", "MPP2"),
                ("c", "vdd", 2 * lay.v("licon_gate_space") + plan.lc + stretch["Q2"]),
                ("g", "MPP1"), ("c", "x1"), ("g", "MPK1"), ("c", "k1")], plan.narrow),
        "P2": ([("c", "ep1"), ("g", "MPX1"), ("c", "k1"), ("g", "MPN1"), ("c", "vdd"),
                ("g", "MPN0"), ("c", "k0"), ("g", "MPX0"), ("c", "ep0")], plan.wide),
        "Qd": ([("c", "k0"), ("g", "MPK0"), ("c", "x0"), ("g", "MPP0"), ("c", "vdd")],
               plan.narrow),
        "A": ([("c", "s2"), ("g", "MNZ3"), ("s", at["s3"]), ("g", "MND3"), ("c", "x3")],
              plan.stack),
        "N32": ([("c", "gnd0"), ("g", "MNX3"), ("c", "ep3"), ("g", "MNN3"),
                 ("c", "gnd1", 2 * lay.v("licon_gate_space") + plan.lc + stretch["P1"]),
                 ("g", "MNN2"), ("c", "ep2"), ("g", "MNX2"), ("c", "gnd2")], plan.nor),
        "B": ([("c", "x2"), ("g", "MND2"), ("c", "s2"), ("g", "MNZ2"), ("c", "s1"),
               ("g", "MND1"), ("c", "x1")], plan.stack),
        "N10": ([("c", "gnd0"), ("g", "MNX1"), ("c", "ep1"), ("g", "MNN1"), ("c", "gnd1"),
                 ("g", "MNN0"), ("c", "ep0"), ("g", "MNX0"), ("c", "gnd2")], plan.nor),
        "C": ([("c", "s1"), ("g", "MNZ1"), ("c", "foot0"), ("g", "MNF0"), ("c", "gnd"),
               ("g", "MNF1"), ("c", "foot1"), ("g", "MND0"), ("c", "x0")], plan.stack),
    }
    assert gap <= at["s3"]
    return {name: (Strip(lay, at[name], items), diff) for name, (items, diff) in rows.items()}


def positions(lay, plan):
    """Left ends of the strips and the pads and pins between them, from the left edge."""
    v = lay.v
    lc, gl, ps, pe, pee, ls = plan.lc, plan.gl, plan.ps, plan.pe, plan.pee, plan.ls
    edge = v("diff_space") / 2
    space = v("diff_space")
    end = plan.end
    pitch = gl + 2 * v("licon_gate_space") + lc
    x_off = end + gl + v("licon_gate_space")
    narrow_half = 2 * end + gl + pitch
    wide_len = 2 * end + gl + 3 * pitch
    pin_w = v("pin_min_width")
    ux, uxp = plan.u_x(space), plan.u_x_pad(space)
    clear = snap(uxp[0] - ps)                  # n gates and pads stay left of this

    # left region: Z3 pad, D3 pin, then x3's drop at the first wide strip
    d3_right = clear
    d3_licon = snap(d3_right - pee - lc)
    d3_pin = (snap(ux[0] - ls - pin_w), snap(ux[0] - ls))
    assert d3_pin[0] <= d3_licon - pee + 1e-9 and d3_licon + lc + pee <= d3_pin[1] + 1e-9
    z3_right = snap(min(d3_licon - pee, d3_right - gl) - ps)
    z3_licon = snap(min(d3_pin[0] - ls, z3_right - pe) - lc)
    a_start = snap(z3_right - gl - end)
    p1 = snap(edge - a_start)
    s3 = snap(d3_right - gl - z3_right)

    # the first wide strip grows to hold the N pin between its EP pins
    stretch_p1 = max(snap(2 * (plan.u_pin[1] + ls) + pin_w - wide_len), 0.0)
    p1_end = snap(p1 + wide_len + stretch_p1)

    # middle region: D2 pin, Z2 drop and D1 pin between the x2 and x1 drops
    q2 = snap(p1_end + space)
    d2_pad_left = snap(p1_end - uxp[0] + ps)
    d2_licon = snap(d2_pad_left + pee)
    d2_gate = snap(d2_licon + lc + pee - gl)
    d2_pin = (snap(q2 + x_off + lc + ls), snap(q2 + x_off + lc + ls + pin_w))
    assert d2_pin[0] <= d2_pad_left + 1e-9 and d2_licon + lc + pee <= d2_pin[1] + 1e-9
    z2_gate = snap(d2_gate + pitch)
    z2_licon = snap(z2_gate + gl / 2 - lc / 2)
    assert z2_licon - pe - (d2_gate + gl) >= ps - 1e-9
    assert z2_licon - d2_pin[1] >= ls - 1e-9
    d1_gate = snap(z2_gate + pitch)
    d1_licon = snap(z2_licon + lc + pe + ps + pee)
    d1_pad = (min(d1_gate, snap(d1_licon - pee)), max(snap(d1_gate + gl), snap(d1_licon + lc + pee)))
    d1_pin = (snap(z2_licon + lc + ls), snap(z2_licon + lc + ls + pin_w))
    assert d1_pin[0] <= d1_pad[0] + 1e-9 and d1_pad[1] <= d1_pin[1] + 1e-9
    q2_end = snap(max(d1_pad[1] + ps - uxp[0] - space, d1_pin[1] + ls + x_off + lc))
    p2 = snap(q2_end + space)
    stretch_q2 = snap(q2_end - q2 - narrow_half - 2 * pitch)
    b_start = snap(d2_gate - end)

    # right region: Z1 inside x0's pad, the footer pair under the CLK pin, D0 pin
    p2_end = snap(p2 + wide_len)
    qd = snap(p2_end + space)
    c = snap(p2_end - uxp[0] + ps - pitch - end)
    assert c >= p2_end + space - 1e-9
    return {"Qa": snap(p1 - space - narrow_half), "P1": p1, "Q2": q2, "P2": p2, "Qd": qd,
            "A": snap(edge), "N32": p1, "B": b_start, "N10": p2, "C": c, "s3": s3,
            "stretch": {"P1": stretch_p1, "Q2": stretch_q2},
            "d3_licon": snap(p1 + d3_licon),
            "d3_pin": (snap(p1 + d3_pin[0]), snap(p1 + d3_pin[1])),
            "z3_licon": snap(p1 + z3_licon),
            "d2_licon": d2_licon, "d2_pin": d2_pin, "z2_licon": z2_licon,
            "d1_licon": d1_licon, "d1_pin": d1_pin}


def boundary(d, plan, p_strip, q_strip, q_x, q_k_gate, side):
    """Crossings at the end of a wide strip: keeper gate to EP, EP down, x over to MPX/MNX.

    side is +1 when the wide strip lies right of the narrow one. Returns the x drop and
    the EP pin.
    """
    lc, gl = plan.lc, plan.gl
    edge = p_strip.x0 if side > 0 else p_strip.x1
    gap = snap(abs(edge - (q_strip.x1 if side > 0 else q_strip.x0)))

    def at(u0, u1):
        a, b = edge + side * u0, edge + side * u1
        return snap(min(a, b)), snap(max(a, b))

    # EP: end contact down to p LOW, over MPX to the NOR contact and down to it
    x0, x1 = at(*plan.u_end_licon)
    d.li(x0, plan.p_low[0], x1, plan.p_licon_wide - plan.enc)
    lo, hi = at(*plan.u_ep_low)
    d.li(lo, plan.p_low[0], hi, plan.p_low[1])
    n0, n1 = at(*plan.u_second)
    d.li(n0, plan.n_licon_low - plan.enc, n1, plan.p_low[1])
    pin = at(*plan.u_pin)
    d.li(pin[0], plan.pin[1] - 0.01, pin[1], plan.p_low[0] + 0.01)

    # keeper gate: down to a bar and a licon under the EP strap in the strip gap
    k0, _ = at(*plan.u_k_licon)
    d.licon(k0, plan.k_licon[0])
    pad = at(*plan.u_k_pad)
    d.poly(pad[0], plan.k_pad[0], pad[1], plan.k_pad[1])
    d.poly(min(q_k_gate, pad[0]), plan.k_bar[0], max(q_k_gate + gl, pad[1]), plan.k_bar[1])
    d.poly(q_k_gate, plan.k_bar[0], q_k_gate + gl, plan.narrow[0])
    npc = d.lay.v("npc_enc_licon")
    d.npc(k0 - npc, plan.band[0], k0 + lc + npc, plan.k_licon[1] + npc)

    # x: the narrow strip's contact is the drop, down to n HIGH
    xd = at(*plan.u_x(gap))
    assert xd[0] == q_x, (xd, q_x)
    d.li(xd[0], plan.n_high[0], xd[1], plan.p_licon_narrow - plan.enc)

    # MPX/MNX column: pad under the drop, arm at the foot of the pin band
    d.licon(xd[0], plan.band[0])
    xp = at(*plan.u_x_pad(gap))
    d.poly(xp[0], plan.band[0] - plan.pee, xp[1], plan.band[1] + plan.pee)
    g0, g1 = at(*plan.u_gate)
    d.poly(min(xp[0], g0), plan.arm[0], max(xp[1], g1), plan.arm[1])
    return xd, pin


def draw(cell_name, out_path):
    lay = Cell(cell_name, SITES[cell_name])
    dev = devices(cell_name)
    plan = Plan(lay, dev)
    d = Drawer(lay, plan)
    v = lay.v
    lc, gl, enc, ls = plan.lc, plan.gl, plan.enc, plan.ls
    at = positions(lay, plan)
    rows = strips(lay, plan, at)
    edge = v("diff_space") / 2
    for strip, _ in rows.values():
        assert strip.x1 + edge <= lay.width + 1e-9, "row does not fit"
    s = {name: strip for name, (strip, _) in rows.items()}
    lay.frame()

    # diffusion and gates
    for name, (strip, diff) in rows.items():
        lay.rect("diff", strip.x0, diff[0], strip.x1, diff[1])
        lo, hi = snap(diff[0] - v("poly_past_diff")), snap(diff[1] + v("poly_past_diff"))
        for x in strip.gate.values():
            d.poly(x, lo, x + gl, hi)

    # straight columns through both rows: MPX over MNX, MPN over MNN
    for p, n, pairs in (("P1", "N32", (("MPX3", "MNX3"), ("MPN3", "MNN3"), ("MPN2", "MNN2"),
                                       ("MPX2", "MNX2"))),
                        ("P2", "N10", (("MPX1", "MNX1"), ("MPN1", "MNN1"), ("MPN0", "MNN0"),
                                       ("MPX0", "MNX0")))):
        for gp, gn in pairs:
            assert s[p].gate[gp] == s[n].gate[gn], (gp, gn)
            d.poly(s[p].gate[gp], plan.nor[1], s[p].gate[gp] + gl, plan.wide[0])

    # contacts of the p row: supplies up to the rail, k up to the HIGH track
    for name, (strip, diff) in rows.items():
        if diff not in (plan.wide, plan.narrow):
            continue
        y = plan.p_licon_wide if diff == plan.wide else plan.p_licon_narrow
        for cname, x in strip.contact.items():
            d.licon(x, y)
            d.li(x, y - enc, x + lc, y + lc + enc)
            if cname == "vdd":
                d.li(x, y - enc, x + lc, plan.rail_low + 0.01)
            elif cname.startswith("k"):
                d.li(x, y - enc, x + lc, plan.high[1])

    # keeper straps on the HIGH track
    for a, b, k in (("Qa", "P1", "k3"), ("P1", "Q2", "k2"), ("Q2", "P2", "k1"), ("P2", "Qd", "k0")):
        d.li(s[a].contact[k], plan.high[0], s[b].contact[k] + lc, plan.high[1])

    # contacts of the n row
    low, high = plan.n_licon_low, plan.n_licon_high
    for name in ("N32", "N10"):
        for cname, x in s[name].contact.items():
            d.licon(x, low)
            if cname.startswith("gnd"):
                d.li(x, 0, x + lc, low + lc + enc)
    for name in ("A", "B", "C"):
        for cname, x in s[name].contact.items():
            if cname.startswith("x"):
                d.licon(x, high)
                d.li(x, high - enc, x + lc, plan.n_high[1])
            else:
                d.licon(x, low)
                d.li(x, 0 if cname == "gnd" else low - enc, x + lc, low + lc + enc)

    # the four crossings at the wide strips' ends
    xd3, pin_ep3 = boundary(d, plan, s["P1"], s["Qa"], s["Qa"].contact["x3"],
                            s["Qa"].gate["MPK3"], +1)
    xd2, pin_ep2 = boundary(d, plan, s["P1"], s["Q2"], s["Q2"].contact["x2"],
                            s["Q2"].gate["MPK2"], -1)
    xd1, pin_ep1 = boundary(d, plan, s["P2"], s["Q2"], s["Q2"].contact["x1"],
                            s["Q2"].gate["MPK1"], +1)
    xd0, pin_ep0 = boundary(d, plan, s["P2"], s["Qd"], s["Qd"].contact["x0"],
                            s["Qd"].gate["MPK0"], -1)

    # x nodes on the n HIGH track to their drains
    nh = plan.n_high
    d.li(s["A"].contact["x3"], nh[0], xd3[1], nh[1])
    d.li(xd2[0], nh[0], s["B"].contact["x2"] + lc, nh[1])
    d.li(at["z2_licon"], nh[0], xd1[1], nh[1])
    d.li(xd0[0], nh[0], s["C"].contact["x0"] + lc, nh[1])

    # data inputs: pads in the pin band under their pins
    band = plan.band
    d.band_pad(s["A"].gate["MND3"], at["d3_licon"])
    d.band_pad(s["B"].gate["MND2"], at["d2_licon"])
    d.band_pad(s["B"].gate["MND1"], at["d1_licon"])
    f0, f1 = s["C"].gate["MNF0"], s["C"].gate["MNF1"]
    d0_licon = snap(f1 + gl + plan.ps + plan.pee)
    d.band_pad(s["C"].gate["MND0"], d0_licon)

    # Z gates: Z3 down to the x2 link, Z2 down to x1, Z1 into x0's pad
    d.band_pad(s["A"].gate["MNZ3"], at["z3_licon"], vertical=True)
    d.li(at["z3_licon"], plan.m1_b, at["z3_licon"] + lc, band[1] + enc)
    d.band_pad(s["B"].gate["MNZ2"], at["z2_licon"], vertical=True)
    d.li(at["z2_licon"], nh[0], at["z2_licon"] + lc, band[1] + enc)
    z1 = s["C"].gate["MNZ1"]
    d.poly(z1, plan.stack[1], z1 + gl, plan.band_pad[0] + 0.01)

    # CLK: footer pair joined in the band under the CLK pin
    clk_licon = snap(f0 + plan.pee)
    d.licon(clk_licon, band[0])
    d.poly(f0, plan.band_pad[0], f1 + gl, plan.band_pad[1])
    for g in (f0, f1):
        d.poly(g, plan.stack[1], g + gl, plan.band_pad[0] + 0.01)

    # CLK: MID pads of the precharge gates
    mid_pads = []
    p3 = s["Qa"].gate["MPP3"]
    clk3 = snap(s["Qa"].contact["x3"] - ls - enc - lc)
    d.poly(clk3 - plan.pee, plan.mid_pad[0], p3 + gl, plan.mid_pad[1])
    d.poly(p3, plan.mid_pad[0], p3 + gl, plan.narrow[0])
    mid_pads.append(clk3)
    pb, pa = s["Q2"].gate["MPP2"], s["Q2"].gate["MPP1"]
    clk2 = snap((pb + pa + gl) / 2 - lc / 2)
    d.poly(pb, plan.u_bar[0], pa + gl, plan.u_bar[1])
    d.poly(clk2 - plan.pee, plan.mid_pad[0], clk2 + lc + plan.pee, plan.u_bar[1])
    for g in (pb, pa):
        d.poly(g, plan.u_bar[0], g + gl, plan.narrow[0])
    mid_pads.append(clk2)
    p0 = s["Qd"].gate["MPP0"]
    clk0 = snap(s["Qd"].contact["vdd"])
    d.poly(p0, plan.mid_pad[0], clk0 + lc + plan.pee, plan.mid_pad[1])
    d.poly(p0, plan.mid_pad[0], p0 + gl, plan.narrow[0])
    mid_pads.append(clk0)
    npc = v("npc_enc_licon")
    for x in mid_pads:
        d.licon(x, plan.mid[0])
        d.li(x - enc, plan.mid[0], x + lc + enc, plan.mid[1])
        d.npc(x - npc, plan.mid[0] - npc, x + lc + npc, plan.mid[1] + npc)

    # N: band pads between the MPN columns of each wide strip
    n_pin = snap(s["P1"].x0 + plan.u_pin[1] + ls)
    n_licons = []
    for p, (ga, gb), x in (("P1", ("MPN3", "MPN2"), snap(n_pin + v("pin_min_width") / 2 - lc / 2)),
                           ("P2", ("MPN1", "MPN0"), None)):
        a, b = s[p].gate[ga], s[p].gate[gb]
        if x is None:
            x = snap((a + b + gl) / 2 - lc / 2)
        d.licon(x, band[0])
        d.poly(a, plan.band_pad[0], b + gl, plan.band_pad[1])
        d.li(x, band[0] - enc, x + lc, plan.p_low[1])
        n_licons.append(x)

    # npc over the band licons
    d.npc(0, band[0] - npc, lay.width, plan.npc_top)

    # met1: stack links and the x2 link on the n side
    ya, yb = plan.m1_a, plan.m1_b
    ms = plan.ms
    links = [(s["A"].contact["s2"], s["B"].contact["s2"], ya),
             (s["B"].contact["s1"], s["C"].contact["s1"], ya),
             (s["C"].contact["foot0"], s["C"].contact["foot1"], ya),
             (at["z3_licon"], xd2[0], yb)]
    for xa, xb, y in links:
        d.mcon(xa, y)
        d.mcon(xb, y)
        d.m1(xa, y - plan.me, xb + ms, y + ms + plan.me)

    # met1: N and CLK lines on the p side
    for x in n_licons:
        d.mcon(x, plan.p_low[0])
    d.m1(n_licons[0], plan.n_line[0], n_licons[1] + ms, plan.n_line[1])
    for x in mid_pads:
        d.mcon(x, plan.mid[0])
    d.m1(mid_pads[0], plan.clk_line[0], mid_pads[-1] + ms, plan.clk_line[1])

    # pins; the CLK pin reaches up to the last precharge gate's MID pad
    pin_w = v("pin_min_width")
    clk_pin = snap(xd0[1] + ls)
    assert clk_pin <= clk0 and clk0 + lc <= clk_pin + pin_w
    d.li(clk0, plan.pin[1] - 0.01, clk0 + lc, plan.mid[0] + 0.01)
    d0_pin = snap(d0_licon + lc + plan.pee - pin_w)
    assert d0_pin >= clk_pin + pin_w + ls - 1e-9
    lay.pin("D3", at["d3_pin"][0], plan.pin[0], at["d3_pin"][1], plan.pin[1])
    lay.pin("EP3", pin_ep3[0], plan.pin[0], pin_ep3[1], plan.pin[1])
    lay.pin("N", n_pin, plan.pin[0], n_pin + pin_w, plan.pin[1])
    lay.pin("EP2", pin_ep2[0], plan.pin[0], pin_ep2[1], plan.pin[1])
    lay.pin("D2", at["d2_pin"][0], plan.pin[0], at["d2_pin"][1], plan.pin[1])
    lay.pin("D1", at["d1_pin"][0], plan.pin[0], at["d1_pin"][1], plan.pin[1])
    lay.pin("EP1", pin_ep1[0], plan.pin[0], pin_ep1[1], plan.pin[1])
    lay.pin("EP0", pin_ep0[0], plan.pin[0], pin_ep0[1], plan.pin[1])
    lay.pin("CLK", clk_pin, plan.pin[0], clk_pin + pin_w, plan.pin[1])
    lay.pin("D0", d0_pin, plan.pin[0], d0_pin + pin_w, plan.pin[1])

    lay.write(out_path)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2])
