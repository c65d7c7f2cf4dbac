#!/usr/bin/env python3
"""Layout of the M2CMOS NAND decision block, dp_m2nand4_1.

The p row is one strip: the clock inverter's pMOS, then each input's devices side by side,
so that every input is one poly comb below the p diffusion (L0, L1, L2, L3 from the left).
Inside the L0 block the outputs come in the order Y3 Y2 Y1 Y0, and below that block sit the
precharge devices in the same order, so each of those four p contacts drops straight to its
precharge drain. The shared chain MN0..MN3 sits under the input columns: MN0 under the last
L0 finger, MN1 and MN2 under the fingers of MP11 and MP22, MN3 under MP33.

The outputs cannot all be closed in li1: within one p row their contacts interleave, and the
precharge drains meet all four outputs in one place. Y1 runs in li1 below the n row (the n
diffusion is raised to make room), Y0 in li1 between the rows, and Y2 and Y3 each join their
p contacts with one met1 strap over the p row. Two VGND contacts under the Y1 track reach the
rail through short met1 stubs.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from dense_pulse.draw import Cell, Strip, snap  # noqa: E402
from dense_pulse.schematic import parse_table  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
SITES = {"dp_m2nand4_1": 21}

# p row: the device of each pair of fingers around a drain, left to right (output, input)
P_ORDER = ((3, 0), (2, 0), (1, 0), (0, 0), (2, 1), (3, 1), (1, 1), (2, 2), (3, 2), (3, 3))

# signal pins: net, left edge and which shape the pin is centred on (see draw)
PIN_ORDER = ("CLK", "Y3", "Y2", "Y1", "Y0", "L0", "L1", "L2", "L3")


def devices(cell):
    path = HERE / f"{cell}.sizes.toml"
    table = parse_table(path.read_text(), str(path))
    return {d["name"]: d for d in table["device"]}


def draw(cell_name, out_path):
    lay = Cell(cell_name, SITES[cell_name])
    dev = devices(cell_name)
    v = lay.v
    lc, gl = v("licon_size"), v("gate_min_l")
    li_space, enc = v("li_space"), v("li_enc_licon_end")
    poly_space, poly_enc, poly_enc_end = v("poly_space"), v("poly_enc_licon"), v("poly_enc_licon_end")
    mc = v("mcon_size")
    m1_enc, m1_enc_end = v("met1_enc_mcon"), v("met1_enc_mcon_end")
    pin_width = v("pin_min_width")
    edge = v("diff_space") / 2
    li_edge = li_space / 2

    # the size table must be the one this plan was drawn for
    for k, j in P_ORDER:
        d = dev[f"MP{k}{j}"]
        assert d["fingers"] == 2 and d["drain"] == f"Y{k}" and d["gate"] == f"L{j}", d["name"]
    assert len(P_ORDER) == len({f"MP{k}{j}" for k, j in P_ORDER}) == 10
    for k in range(4):
        assert dev[f"MN{k}"]["fingers"] == 2, k
        assert dev[f"MNP{k}"]["fingers"] == 1, k
    for name in ("MNI", "MPI"):
        assert dev[name]["fingers"] == 1, name
    wk = dev["MP00"]["finger_w"]
    wi = dev["MPI"]["finger_w"]
    wn = dev["MN0"]["finger_w"]
    assert all(dev[f"MP{k}{j}"]["finger_w"] == wk for k, j in P_ORDER)
    assert all(dev[n]["finger_w"] == wn for n in
               ("MN1", "MN2", "MN3", "MNP0", "MNP1", "MNP2", "MNP3", "MNI"))
    assert wi < wk

    lay.frame()

    # ---- vertical plan, bottom up --------------------------------------------------------
    rail_li_top = v("rail_li1_width") / 2
    rail_li_low = lay.height - rail_li_top
    # li1 track under the n row, joining Y1 (and Y2 under MN3)
    under = (snap(rail_li_top + li_space), snap(rail_li_top + li_space + lc))
    # contacts reaching up start one space above that track; the diffusion is placed so that
    # contacts reaching down still touch it
    n_licon_up = snap(under[1] + li_space + enc)
    n_diff = (snap(n_licon_up + lc + v("diff_enc_licon") - wn), snap(n_licon_up + lc + v("diff_enc_licon")))
    n_licon_down = snap(n_diff[0] + v("diff_enc_licon"))
    assert n_licon_down - enc <= under[1] + 1e-9, "low n contacts miss the track under the row"
    assert n_diff[1] + v("implant_enc_diff") <= v("nsdm_y_high") + 1e-9
    assert n_diff[1] + v("nwell_ndiff_space") <= v("nwell_y_low") + 1e-9
    n_up_top = snap(n_licon_up + lc + enc)

    # pin row across the met1 track, then two li1 tracks over it, then the p contacts
    track = v("met1_y_offset") + v("met1_y_pitch") * 3
    half = mc / 2
    pin_row = (snap(n_up_top + li_space), snap(2 * track - n_up_top - li_space))
    assert pin_row[0] <= track - half + 1e-9 and track + half <= pin_row[1] + 1e-9
    x_track = (snap(pin_row[1] + li_space), snap(pin_row[1] + li_space + lc))
    h_track = (snap(x_track[1] + li_space), snap(x_track[1] + li_space + lc))
    p_licon = snap(h_track[1] + li_space + enc)
    p_li = (snap(p_licon - enc), snap(p_licon + lc + enc))
    p_diff_low = v("pdiff_y_high") - wk
    narrow_low = v("pdiff_y_high") - wi
    assert p_diff_low + v("diff_enc_licon") <= h_track[0] + 1e-9 or p_licon >= p_diff_low + v("diff_enc_licon")
    assert p_licon >= narrow_low + v("diff_enc_licon") - 1e-9
    assert p_licon + lc + v("diff_enc_licon") <= v("pdiff_y_high") + 1e-9
    assert p_li[1] + li_space <= rail_li_low + 1e-9, "p contacts touch the VPWR rail li1"

    # poly: pads on the pin row, combs under the p diffusion, a bar under the n diffusion
    poly_licon_y = pin_row[0]
    pad_y = (snap(poly_licon_y - poly_enc_end), snap(poly_licon_y + lc + poly_enc_end))
    assert poly_licon_y - n_diff[1] >= v("poly_licon_diff_space") - 1e-9
    assert pad_y[0] - n_diff[1] >= v("poly_diff_space") - 1e-9
    comb = (snap(p_diff_low - v("poly_diff_space") - gl), snap(p_diff_low - v("poly_diff_space")))
    assert comb[0] - pad_y[1] >= poly_space - 1e-9
    under_bar = (snap(n_diff[0] - v("poly_diff_space") - gl), snap(n_diff[0] - v("poly_diff_space")))
    n_poly_low = snap(n_diff[0] - v("poly_past_diff"))
    n_poly_high = snap(n_diff[1] + v("poly_past_diff"))
    p_poly_high = snap(v("pdiff_y_high") + v("poly_past_diff"))
    assert under_bar[0] <= n_poly_low and under_bar[0] >= 0

    # met1: Y2 strap on the upper li1 track, Y3 strap on the p contacts, VGND stubs
    y2_mcon = h_track[0]
    y3_mcon = p_li[0]
    stub_mcon = snap(n_licon_up - enc)
    y2_m1 = (snap(y2_mcon + half - v("met1_width") / 2), snap(y2_mcon + half + v("met1_width") / 2))
    y3_m1 = (snap(y3_mcon + half - v("met1_width") / 2), snap(y3_mcon + half + v("met1_width") / 2))
    rail_m1_low = lay.height - v("rail_met1_width") / 2
    assert rail_m1_low - (y3_mcon + mc + m1_enc) >= v("met1_space") - 1e-9
    assert y3_m1[0] - (y2_mcon + mc + m1_enc) >= v("met1_space") - 1e-9
    assert (y3_mcon - m1_enc) - y2_m1[1] >= v("met1_space") - 1e-9

    # ---- p strip ----------------------------------------------------------------------------
    step_contact = v("poly_diff_space") + v("diff_past_poly")
    p_items = [("c", "CLKB"), ("g", "I"), ("c", "S", step_contact)]
    for i in range(len(P_ORDER)):
        p_items += [("g", f"a{i}"), ("c", f"Y{i}"), ("g", f"b{i}"), ("c", f"V{i}")]
    ps = Strip(lay, edge, p_items)
    assert ps.x1 + edge <= lay.width + 1e-9, "p row does not fit"
    step = snap(ps.gate["I"] + gl + v("poly_diff_space"))
    assert step + v("diff_past_poly") <= ps.gate["a0"] + 1e-9
    x_clk = ps.gate["I"]
    yc = [ps.contact[f"Y{i}"] for i in range(len(P_ORDER))]
    net_of = [f"Y{k}" for k, _ in P_ORDER]

    # ---- left end: CLK pin, CLKB riser ---------------------------------------------------
    clk_pin = (li_edge, li_edge + pin_width)
    clk_licon = min(clk_pin[1] - enc - lc, x_clk + gl + poly_enc - lc)
    assert clk_licon >= clk_pin[0] + enc - 1e-9
    clk_pad = (min(clk_licon - poly_enc, x_clk), max(clk_licon + lc + poly_enc, x_clk + gl))
    clkb_licon = snap(clk_pad[1] + poly_space + poly_enc)
    riser = (clkb_licon, snap(clkb_licon + lc))
    assert riser[0] - clk_pin[1] >= li_space - 1e-9

    # ---- n strips -------------------------------------------------------------------------
    end = v("diff_enc_licon_end")
    gap = v("licon_gate_space")
    # clock inverter, its CLKB contact stretched so the licon sits under the riser
    clkb_width = snap(riser[0] + lc + end - (x_clk + gl))
    si = Strip(lay, snap(x_clk - gap - lc - end), [("c", "V"), ("g", "I"), ("c", "CLKB", clkb_width)])
    assert si.gate["I"] == x_clk and si.contact["CLKB"] == riser[0], (si.gate, si.contact)
    # precharge devices in two strips, then MNP1 MNP0 continue into MN0
    sa = Strip(lay, snap(si.x1 + v("diff_space")),
               [("c", "Y3"), ("g", "P3"), ("c", "V"), ("g", "P2"), ("c", "Y2")])
    # MN0's first finger under the last L0 finger
    x_b = snap(ps.gate["b3"] - 2 * (gl + 2 * gap + lc) - (end + lc + gap))
    sb = Strip(lay, x_b, [("c", "Y1"), ("g", "P1"), ("c", "V"), ("g", "P0"), ("c", "Y0"),
                          ("g", "N0a"), ("c", "VN"), ("g", "N0b"), ("c", "Y0c")])
    assert sb.gate["N0a"] == ps.gate["b3"], (sb.gate, ps.gate["b3"])
    assert sb.x0 - sa.x1 >= v("diff_space") - 1e-9
    # MN1 under the fingers of MP11, MN2 under those of MP22, MN3 under those of MP33
    i11, i22, i33 = P_ORDER.index((1, 1)), P_ORDER.index((2, 2)), P_ORDER.index((3, 3))
    assert i22 == i11 + 1
    sc = Strip(lay, snap(ps.gate[f"a{i11}"] - gap - lc - end),
               [("c", "Y1a"), ("g", "N1a"), ("c", "Y0"), ("g", "N1b"), ("c", "Y1b"),
                ("g", "N2a"), ("c", "Y2"), ("g", "N2b"), ("c", "Y1c")])
    assert sc.gate["N1b"] == ps.gate[f"b{i11}"] and sc.gate["N2a"] == ps.gate[f"a{i22}"]
    assert sc.gate["N2b"] == ps.gate[f"b{i22}"]
    assert sc.x0 - sb.x1 >= v("diff_space") - 1e-9
    sd = Strip(lay, snap(ps.gate[f"a{i33}"] - gap - lc - end),
               [("c", "Y2a"), ("g", "N3a"), ("c", "Y3"), ("g", "N3b"), ("c", "Y2b")])
    assert sd.gate["N3b"] == ps.gate[f"b{i33}"]
    assert sd.x0 - sc.x1 >= v("diff_space") - 1e-9
    assert sd.x1 + edge <= lay.width + 1e-9, "n row does not fit"
    # the four precharge drains lie under the L0 block's drains, in the same order
    l0_block = [i for i, (_, j) in enumerate(P_ORDER) if j == 0]
    assert [net_of[i] for i in l0_block] == ["Y3", "Y2", "Y1", "Y0"]
    assert sb.contact["Y1"] == yc[l0_block[2]] and sb.contact["Y0"] == yc[l0_block[3]]
    assert sc.contact["Y0"] == yc[i11] and sc.contact["Y2"] == yc[i22]
    assert sd.contact["Y3"] == yc[i33]

    # ---- diffusion ------------------------------------------------------------------------
    lay.rect("diff", ps.x0, narrow_low, step, v("pdiff_y_high"))
    lay.rect("diff", step, p_diff_low, ps.x1, v("pdiff_y_high"))
    for strip in (si, sa, sb, sc, sd):
        lay.rect("diff", strip.x0, n_diff[0], strip.x1, n_diff[1])

    # ---- n contacts -------------------------------------------------------------------------
    def n_contact(x, kind, top=None):
        """kind: vgnd (li1 to the rail), down (to the track under the row), up, through, stub."""
        if kind in ("vgnd", "down", "through"):
            lay.licon(x, n_licon_down)
        else:
            lay.licon(x, n_licon_up)
        bottom = {"vgnd": 0, "down": under[0], "through": under[0]}.get(kind, snap(n_licon_up - enc))
        if top is None:
            top = snap(n_licon_down + lc + enc) if kind in ("vgnd", "down") else n_up_top
        lay.rect("li1", x, bottom, x + lc, top)
        if kind == "stub":
            # a VGND contact under the Y1 track reaches the rail through met1
            lay.mcon(x + half, stub_mcon + half)
            lay.rect("met1", x - m1_enc, 0, x + lc + m1_enc, stub_mcon + mc + m1_enc_end)

    n_contact(si.contact["V"], "vgnd")
    n_contact(si.contact["CLKB"], "up", x_track[1])          # the riser
    n_contact(sa.contact["Y3"], "up")
    n_contact(sa.contact["V"], "vgnd")
    n_contact(sa.contact["Y2"], "up")
    n_contact(sb.contact["Y1"], "through")
    n_contact(sb.contact["V"], "stub")
    n_contact(sb.contact["Y0"], "up")
    n_contact(sb.contact["VN"], "stub")
    n_contact(sb.contact["Y0c"], "up", x_track[1])            # Y0 riser
    n_contact(sc.contact["Y1a"], "down")
    n_contact(sc.contact["Y0"], "up", x_track[1])             # Y0 riser
    n_contact(sc.contact["Y1b"], "through", h_track[1])       # Y1 riser to the upper track
    n_contact(sc.contact["Y2"], "up")
    n_contact(sc.contact["Y1c"], "down")
    n_contact(sd.contact["Y2a"], "down")
    n_contact(sd.contact["Y3"], "up")
    n_contact(sd.contact["Y2b"], "through", h_track[1])       # Y2 riser to its strap

    # tracks under the n row
    lay.rect("li1", sb.contact["Y1"], under[0], sc.contact["Y1c"] + lc, under[1])
    lay.rect("li1", sd.contact["Y2a"], under[0], sd.contact["Y2b"] + lc, under[1])

    # ---- p contacts -------------------------------------------------------------------------
    lay.licon(ps.contact["CLKB"], p_licon)
    lay.licon(ps.contact["S"], p_licon)
    for i in range(len(P_ORDER)):
        lay.licon(ps.contact[f"Y{i}"], p_licon)
        lay.licon(ps.contact[f"V{i}"], p_licon)
    for name in ["S"] + [f"V{i}" for i in range(len(P_ORDER))]:
        x = ps.contact[name]
        lay.rect("li1", x, p_li[0], x + lc, rail_li_low + 0.01)

    def p_li_down(i, bottom):
        lay.rect("li1", yc[i], bottom, yc[i] + lc, p_li[1])

    # CLKB: p contact down to the lower track, over to the riser and down to MNI
    xc = ps.contact["CLKB"]
    lay.rect("li1", xc, x_track[0], xc + lc, p_li[1])
    lay.rect("li1", xc, x_track[0], riser[1], x_track[1])

    # the L0 block: Y3 and Y2 jog on the upper track to their precharge drains
    i3, i2, i1, i0 = l0_block
    for i, x_n in ((i3, sa.contact["Y3"]), (i2, sa.contact["Y2"])):
        p_li_down(i, h_track[0])
        lay.rect("li1", yc[i], h_track[0], x_n + lc, h_track[1])
        lay.rect("li1", x_n, n_up_top - 0.01, x_n + lc, h_track[1])
        assert x_n >= yc[i] and x_n - (riser[1] if i == i3 else 0) >= li_space - 1e-9
    # Y1 and Y0 drop straight
    p_li_down(i1, n_up_top - 0.01)
    p_li_down(i0, n_up_top - 0.01)
    # Y0 on the lower track, from its drain to MN1's Y0 contact
    lay.rect("li1", yc[i0], x_track[0], sc.contact["Y0"] + lc, x_track[1])
    # Y1 of MP11 joins MN1's middle Y1 contact on the upper track
    p_li_down(i11, h_track[0])
    lay.rect("li1", yc[i11], h_track[0], sc.contact["Y1b"] + lc, h_track[1])
    # Y2 of MP22 drops to MN2's Y2 contact, Y3 of MP33 to MN3's
    p_li_down(i22, n_up_top - 0.01)
    p_li_down(i33, n_up_top - 0.01)
    # Y3 of MP32 joins MP33 on the upper track
    i32 = P_ORDER.index((3, 2))
    p_li_down(i32, h_track[0])
    lay.rect("li1", yc[i32], h_track[0], yc[i33] + lc, h_track[1])
    # Y2 of MP21 goes down to the upper track for its mcon
    i21 = P_ORDER.index((2, 1))
    p_li_down(i21, h_track[0])
    i31 = P_ORDER.index((3, 1))
    p_li_down(i31, p_li[0])

    # ---- met1 straps --------------------------------------------------------------------
    def strap(xs, y_mcon, band):
        for x in xs:
            lay.mcon(x + half, y_mcon + half)
            lay.rect("met1", x - m1_enc_end, y_mcon - m1_enc, x + lc + m1_enc_end, y_mcon + mc + m1_enc)
        lay.rect("met1", min(xs) - m1_enc_end, band[0], max(xs) + lc + m1_enc_end, band[1])

    strap([yc[i3], yc[i31], yc[i32]], y3_mcon, y3_m1)
    strap([yc[i2], yc[i21], yc[i22], sd.contact["Y2b"]], y2_mcon, y2_m1)

    # ---- poly -------------------------------------------------------------------------------
    # clock: one column through both rows, its pad under the CLK pin
    lay.rect("poly", x_clk, n_poly_low, x_clk + gl, p_poly_high)
    lay.rect("poly", clk_pad[0], pad_y[0], clk_pad[1], pad_y[1])
    lay.licon(clk_licon, poly_licon_y)
    # CLKB: pad under the riser, bar to the first precharge gate, the others joined below
    clkb_pad = (snap(clkb_licon - poly_enc), snap(sa.gate["P3"] + gl))
    lay.rect("poly", clkb_pad[0], pad_y[0], clkb_pad[1], pad_y[1])
    lay.licon(clkb_licon, poly_licon_y)
    assert sa.gate["P2"] - clkb_pad[1] >= poly_space - 1e-9
    for x in (sa.gate["P3"], sa.gate["P2"], sb.gate["P1"], sb.gate["P0"]):
        top = pad_y[0] + 0.01 if x == sa.gate["P3"] else n_poly_high
        lay.rect("poly", x, under_bar[0], x + gl, top)
    lay.rect("poly", sa.gate["P3"], under_bar[0], sb.gate["P0"] + gl, under_bar[1])
    assert sb.gate["N0a"] - (sb.gate["P0"] + gl) >= poly_space - 1e-9

    # p fingers and combs
    for i, (_, j) in enumerate(P_ORDER):
        for g in (f"a{i}", f"b{i}"):
            lay.rect("poly", ps.gate[g], comb[0], ps.gate[g] + gl, p_poly_high)
    blocks = {}
    for i, (_, j) in enumerate(P_ORDER):
        blocks.setdefault(j, []).append(i)
    for j, idx in blocks.items():
        assert idx == list(range(idx[0], idx[-1] + 1)), f"L{j} fingers are not side by side"
        lay.rect("poly", ps.gate[f"a{idx[0]}"], comb[0], ps.gate[f"b{idx[-1]}"] + gl, comb[1])

    # inputs: columns from the combs to the n gates, a pad under each pin
    pins = {}
    x = clk_pin[0]
    pins["CLK"] = clk_pin
    # output pins sit on the drops of the L0 block
    y3_pin = (snap(sa.contact["Y3"] + lc - pin_width + 0.02), snap(sa.contact["Y3"] + lc + 0.02))
    pins["Y3"] = (max(y3_pin[0], snap(riser[1] + li_space)),)
    pins["Y3"] = (pins["Y3"][0], pins["Y3"][0] + pin_width)
    pins["Y2"] = (snap(sa.contact["Y2"] + lc - pin_width), snap(sa.contact["Y2"] + lc))
    pins["Y1"] = (snap(yc[i1] + lc - pin_width + 0.12), snap(yc[i1] + lc + 0.12))
    pins["Y0"] = (snap(yc[i0] + lc - pin_width), snap(yc[i0] + lc))
    # L0 right of MN0's second Y0 riser, L1 left of MN1's Y0 riser
    pins["L0"] = (snap(sb.contact["Y0c"] + lc + li_space), snap(sb.contact["Y0c"] + lc + li_space + pin_width))
    pins["L1"] = (snap(sc.contact["Y0"] - li_space - pin_width - 0.02), snap(sc.contact["Y0"] - li_space - 0.02))
    pins["L2"] = (snap(yc[i22] + lc + li_space), snap(yc[i22] + lc + li_space + pin_width))
    pins["L3"] = (snap(pins["L2"][1] + li_space), snap(pins["L2"][1] + li_space + pin_width))

    # L0: the last L0 finger runs on to MN0, its pad bar reaches the L0 pin
    l0_licon = snap(pins["L0"][0] + enc)
    lay.rect("poly", ps.gate["b3"], n_poly_low, ps.gate["b3"] + gl, comb[1])
    lay.rect("poly", sb.gate["N0b"], n_poly_low, sb.gate["N0b"] + gl, pad_y[1])
    lay.rect("poly", ps.gate["b3"], pad_y[0], l0_licon + lc + poly_enc, pad_y[1])
    lay.licon(l0_licon, poly_licon_y)
    # L1, L2, L3: the fingers over MN1, MN2, MN3 run on through the n row
    for i in (i11, i22, i33):
        for g in (f"a{i}", f"b{i}"):
            lay.rect("poly", ps.gate[g], n_poly_low, ps.gate[g] + gl, comb[1])
    l1_licon = snap(pins["L1"][1] - enc - lc)
    lay.rect("poly", l1_licon - poly_enc, pad_y[0], ps.gate[f"b{i11}"] + gl, pad_y[1])
    lay.licon(l1_licon, poly_licon_y)
    l2_licon = snap(pins["L2"][0] + enc)
    lay.rect("poly", ps.gate[f"a{i22}"], pad_y[0], l2_licon + lc + poly_enc, pad_y[1])
    lay.licon(l2_licon, poly_licon_y)
    l3_licon = snap(pins["L3"][0] + enc)
    lay.rect("poly", l3_licon - poly_enc, pad_y[0], ps.gate[f"b{i33}"] + gl, pad_y[1])
    lay.licon(l3_licon, poly_licon_y)
    assert l3_licon - poly_enc - (l2_licon + lc + poly_enc) >= poly_space - 1e-9
    assert l1_licon - poly_enc - (l0_licon + lc + poly_enc) >= poly_space - 1e-9

    # npc over every poly licon
    npc_enc = v("npc_enc_licon")
    lay.rect("npc", 0, poly_licon_y - npc_enc, lay.width, poly_licon_y + lc + npc_enc)

    # ---- pins -------------------------------------------------------------------------------
    for name in PIN_ORDER:
        x0, x1 = pins[name]
        lay.pin(name, x0, pin_row[0], x1, pin_row[1])
    order = [pins[name] for name in PIN_ORDER]
    for (a0, a1), (b0, b1) in zip(order, order[1:]):
        assert b0 - a1 >= li_space - 1e-9, "pins too close"
    assert order[-1][1] + li_edge <= lay.width + 1e-9, "pins do not fit"

    lay.write(out_path)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2])
