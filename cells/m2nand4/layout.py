#!/usr/bin/env python3
"""Layout of the M2CMOS NAND decision block, dp_m2nand4_1."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from dense_pulse.draw import Cell, Strip, size_table_devices, snap  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
SITES = {"dp_m2nand4_1": 21}

# p row: the device around each drain, left to right, as (output k, input j) of MPkj
P_ORDER = ((3, 0), (2, 0), (1, 0), (0, 0), (2, 1), (3, 1), (1, 1), (2, 2), (3, 2), (3, 3))


def devices(cell):
    return size_table_devices(HERE / f"{cell}.sizes.toml")


def draw(cell_name, out_path):
    lay = Cell(cell_name, SITES[cell_name])
    dev = devices(cell_name)
    v = lay.v
    lc, gl = v("licon_size"), v("gate_min_l")
    li_space, enc = v("li_space"), v("li_enc_licon_end")
    poly_space, poly_enc, poly_enc_end = v("poly_space"), v("poly_enc_licon"), v("poly_enc_licon_end")
    mc = v("mcon_size")
    half = mc / 2
    m1_enc, m1_enc_end = v("met1_enc_mcon"), v("met1_enc_mcon_end")
    pin_width = v("pin_min_width")
    edge = v("diff_space") / 2
    li_edge = li_space / 2
    end, gap = v("diff_enc_licon_end"), v("licon_gate_space")

    # the size table must be the one this plan is drawn for
    assert sorted(P_ORDER) == [(k, j) for k in range(4) for j in range(k + 1)]
    for k, j in P_ORDER:
        d = dev[f"MP{k}{j}"]
        assert d["fingers"] == 2 and d["drain"] == f"Y{k}" and d["gate"] == f"L{j}", d["name"]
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

    # vertical plan, bottom up
    rail_li_top = v("rail_li1_width") / 2
    rail_li_low = lay.height - rail_li_top
    # li1 track under the n row
    under = (snap(rail_li_top + li_space), snap(rail_li_top + li_space + lc))
    # contacts reaching up start one space over that track; the n diffusion is placed so that
    # a licon at its bottom still reaches the track
    n_licon_up = snap(under[1] + li_space + enc)
    n_diff = (snap(n_licon_up + lc + v("diff_enc_licon") - wn), snap(n_licon_up + lc + v("diff_enc_licon")))
    n_licon_down = snap(n_diff[0] + v("diff_enc_licon"))
    assert n_licon_down - enc <= under[1] + 1e-9, "low n contacts miss the track under the row"
    assert n_diff[1] + v("implant_enc_diff") <= v("nsdm_y_high") + 1e-9
    assert n_diff[1] + v("nwell_ndiff_space") <= v("nwell_y_low") + 1e-9
    n_up_low = snap(n_licon_up - enc)
    n_up_top = snap(n_licon_up + lc + enc)
    n_down_top = snap(n_licon_down + lc + enc)

    # pin row across the met1 track, a lower and an upper li1 track, then the p contacts
    track = v("met1_y_offset") + v("met1_y_pitch") * 3
    pin_row = (snap(n_up_top + li_space), snap(2 * track - n_up_top - li_space))
    assert pin_row[0] <= track - half + 1e-9 and track + half <= pin_row[1] + 1e-9
    low_track = (snap(pin_row[1] + li_space), snap(pin_row[1] + li_space + lc))
    high_track = (snap(low_track[1] + li_space), snap(low_track[1] + li_space + lc))
    p_licon = snap(high_track[1] + li_space + enc)
    p_li = (snap(p_licon - enc), snap(p_licon + lc + enc))
    p_diff_low = v("pdiff_y_high") - wk
    narrow_low = v("pdiff_y_high") - wi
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
    assert 0 <= under_bar[0] <= n_poly_low

    # The ten p drains interleave the four outputs in any order, and the precharge drains meet
    # all four in one place, so li1 alone cannot close them: Y2 and Y3 take met1 straps.
    # met1: the Y2 strap on the upper track's mcons, the Y3 strap on the p contacts' mcons
    y2_mcon, y3_mcon = high_track[0], p_li[0]
    stub_mcon = n_up_low
    width = v("met1_width")
    y2_band = (snap(y2_mcon + half - width / 2), snap(y2_mcon + half + width / 2))
    y3_band = (snap(y3_mcon + half - width / 2), snap(y3_mcon + half + width / 2))
    rail_m1_low = lay.height - v("rail_met1_width") / 2
    assert rail_m1_low - (y3_mcon + mc + m1_enc) >= v("met1_space") - 1e-9
    assert y3_band[0] - (y2_mcon + mc + m1_enc) >= v("met1_space") - 1e-9
    assert (y3_mcon - m1_enc) - y2_band[1] >= v("met1_space") - 1e-9

    # p strip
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
    at = {(k, j): i for i, (k, j) in enumerate(P_ORDER)}
    l0 = [at[(k, 0)] for k in (3, 2, 1, 0)]
    assert l0 == [0, 1, 2, 3], "the L0 block must be first, drains Y3 Y2 Y1 Y0"

    # left end: CLK pin and pad, CLKB riser and pad
    clk_pin = (li_edge, li_edge + pin_width)
    clk_licon = min(clk_pin[1] - enc - lc, x_clk + gl + poly_enc - lc)
    assert clk_licon >= clk_pin[0] + enc - 1e-9
    clk_pad = (min(clk_licon - poly_enc, x_clk), max(clk_licon + lc + poly_enc, x_clk + gl))
    clkb_licon = snap(clk_pad[1] + poly_space + poly_enc)
    riser = (clkb_licon, snap(clkb_licon + lc))
    assert riser[0] - clk_pin[1] >= li_space - 1e-9

    # n strips
    # clock inverter, its CLKB contact stretched so that the licon sits under the riser
    clkb_width = snap(riser[0] + lc + end - (x_clk + gl))
    si = Strip(lay, snap(x_clk - gap - lc - end), [("c", "V"), ("g", "I"), ("c", "CLKB", clkb_width)])
    assert si.gate["I"] == x_clk and si.contact["CLKB"] == riser[0]
    # precharge of Y3 and Y2, then of Y1 and Y0 going on into MN0 under the last L0 finger
    sa = Strip(lay, snap(si.x1 + v("diff_space")),
               [("c", "Y3"), ("g", "P3"), ("c", "V"), ("g", "P2"), ("c", "Y2")])
    pitch = gl + 2 * gap + lc
    sb = Strip(lay, snap(ps.gate["b3"] - 2 * pitch - (end + lc + gap)),
               [("c", "Y1"), ("g", "P1"), ("c", "V"), ("g", "P0"), ("c", "Y0"),
                ("g", "N0a"), ("c", "VN"), ("g", "N0b"), ("c", "Y0c")])
    assert sb.gate["N0a"] == ps.gate["b3"]
    assert sb.x0 - sa.x1 >= v("diff_space") - 1e-9
    # MN1 and MN2 under the fingers of MP11 and MP22, MN3 under those of MP33
    i11, i22, i33 = at[(1, 1)], at[(2, 2)], at[(3, 3)]
    assert i22 == i11 + 1
    sc = Strip(lay, snap(ps.gate[f"a{i11}"] - gap - lc - end),
               [("c", "Y1a"), ("g", "N1a"), ("c", "Y0"), ("g", "N1b"), ("c", "Y1b"),
                ("g", "N2a"), ("c", "Y2"), ("g", "N2b"), ("c", "Y1c")])
    assert [sc.gate[g] for g in ("N1a", "N1b", "N2a", "N2b")] == \
        [ps.gate[g] for g in (f"a{i11}", f"b{i11}", f"a{i22}", f"b{i22}")]
    assert sc.x0 - sb.x1 >= v("diff_space") - 1e-9
    sd = Strip(lay, snap(ps.gate[f"a{i33}"] - gap - lc - end),
               [("c", "Y3a"), ("g", "N3a"), ("c", "Y2"), ("g", "N3b"), ("c", "Y3b")])
    assert sd.gate["N3b"] == ps.gate[f"b{i33}"]
    assert sd.x0 - sc.x1 >= v("diff_space") - 1e-9
    assert sd.x1 + edge <= lay.width + 1e-9, "n row does not fit"
    # drains that meet straight across the rows
    assert sb.contact["Y1"] == yc[l0[2]] and sb.contact["Y0"] == yc[l0[3]]
    assert sc.contact["Y0"] == yc[i11] and sc.contact["Y2"] == yc[i22]
    assert sd.contact["Y2"] == yc[i33]

    # diffusion
    lay.rect("diff", ps.x0, narrow_low, step, v("pdiff_y_high"))
    lay.rect("diff", step, p_diff_low, ps.x1, v("pdiff_y_high"))
    for strip in (si, sa, sb, sc, sd):
        lay.rect("diff", strip.x0, n_diff[0], strip.x1, n_diff[1])

    # n contacts
    def n_contact(x, kind, top=None):
        """vgnd: li1 to the rail; down: to the track under the row; up; through: both ways;
        stub: a VGND contact over that track, taken to the rail in met1."""
        low = kind in ("vgnd", "down", "through")
        lay.licon(x, n_licon_down if low else n_licon_up)
        bottom = {"vgnd": 0, "down": under[0], "through": under[0]}.get(kind, n_up_low)
        if top is None:
            top = n_down_top if kind in ("vgnd", "down") else n_up_top
        lay.rect("li1", x, bottom, x + lc, top)
        if kind == "stub":
            lay.mcon(x + half, stub_mcon + half)
            lay.rect("met1", x - m1_enc, 0, x + lc + m1_enc, stub_mcon + mc + m1_enc_end)

    n_contact(si.contact["V"], "vgnd")
    n_contact(si.contact["CLKB"], "up", low_track[1])          # the CLKB riser
    n_contact(sa.contact["Y3"], "up", high_track[1])
    n_contact(sa.contact["V"], "vgnd")
    n_contact(sa.contact["Y2"], "up", high_track[1])
    n_contact(sb.contact["Y1"], "through", p_li[1])           # MP10 straight down to the Y1 track
    n_contact(sb.contact["V"], "stub")
    n_contact(sb.contact["Y0"], "up", p_li[1])                # MP00 straight down
    n_contact(sb.contact["VN"], "stub")
    n_contact(sb.contact["Y0c"], "up", low_track[1])
    n_contact(sc.contact["Y1a"], "down")
    n_contact(sc.contact["Y0"], "up", low_track[1])
    n_contact(sc.contact["Y1b"], "through", high_track[1])
    n_contact(sc.contact["Y2"], "up", p_li[1])                # MP22 straight down
    n_contact(sc.contact["Y1c"], "down")
    n_contact(sd.contact["Y3a"], "down")
    n_contact(sd.contact["Y2"], "up", low_track[1])
    n_contact(sd.contact["Y3b"], "through", high_track[1])
    # the tracks under the n row: Y1 from its precharge drain to MN2, Y3 across MN3
    lay.rect("li1", sb.contact["Y1"], under[0], sc.contact["Y1c"] + lc, under[1])
    lay.rect("li1", sd.contact["Y3a"], under[0], sd.contact["Y3b"] + lc, under[1])

    # p contacts and li1 between the rows
    for name in ["CLKB", "S"] + [f"Y{i}" for i in range(len(P_ORDER))] + [f"V{i}" for i in range(len(P_ORDER))]:
        lay.licon(ps.contact[name], p_licon)
    for name in ["S"] + [f"V{i}" for i in range(len(P_ORDER))]:
        x = ps.contact[name]
        lay.rect("li1", x, p_li[0], x + lc, rail_li_low + 0.01)

    def p_down(i, bottom):
        lay.rect("li1", yc[i], bottom, yc[i] + lc, p_li[1])

    def join(x0, x1, level):
        lay.rect("li1", x0, level[0], x1 + lc, level[1])

    # CLKB: p contact down to the lower track, along it to the riser
    xc = ps.contact["CLKB"]
    lay.rect("li1", xc, low_track[0], xc + lc, p_li[1])
    join(xc, riser[0], low_track)
    # MP30 and MP20 reach their precharge drains along the upper track
    p_down(l0[0], high_track[0])
    join(yc[l0[0]], sa.contact["Y3"], high_track)
    p_down(l0[1], high_track[0])
    join(yc[l0[1]], sa.contact["Y2"], high_track)
    assert sa.contact["Y3"] - riser[1] >= li_space - 1e-9
    assert yc[l0[1]] - (sa.contact["Y3"] + lc) >= li_space - 1e-9
    assert yc[l0[2]] - (sa.contact["Y2"] + lc) >= li_space - 1e-9
    # Y0 on the lower track, from MP00 over MN0's second drain to MN1's middle drain
    join(yc[l0[3]], sc.contact["Y0"], low_track)
    # MP11 reaches MN1's second Y1 contact on the upper track
    p_down(i11, high_track[0])
    join(yc[i11], sc.contact["Y1b"], high_track)
    # Y2: MN3's middle drain rises to the lower track and meets MP22's drop
    join(yc[i22], sd.contact["Y2"], low_track)
    # Y3: MP32 and MP33 on the upper track, down through MN3's second Y3 contact to the track
    # under the row, which joins MN3's first Y3 contact
    i32, i31, i21 = at[(3, 2)], at[(3, 1)], at[(2, 1)]
    p_down(i32, high_track[0])
    p_down(i33, high_track[0])
    join(yc[i32], sd.contact["Y3b"], high_track)
    assert yc[i32] - (sc.contact["Y1b"] + lc) >= li_space - 1e-9
    # MP21 goes down to the upper track for its mcon, MP31 keeps its contact
    p_down(i21, high_track[0])
    p_down(i31, p_li[0])

    # met1 straps
    def strap(xs, y_mcon, band):
        for x in xs:
            lay.mcon(x + half, y_mcon + half)
            lay.rect("met1", x - m1_enc_end, y_mcon - m1_enc, x + lc + m1_enc_end, y_mcon + mc + m1_enc)
        lay.rect("met1", min(xs) - m1_enc_end, band[0], max(xs) + lc + m1_enc_end, band[1])

    strap([yc[l0[0]], yc[i31], yc[i32]], y3_mcon, y3_band)        # Y3: MP30, MP31, MP32
    strap([yc[l0[1]], yc[i21], yc[i22]], y2_mcon, y2_band)        # Y2: MP20, MP21, MP22

    # poly
    # clock: one column through both rows, its pad under the CLK pin
    lay.rect("poly", x_clk, n_poly_low, x_clk + gl, p_poly_high)
    lay.rect("poly", clk_pad[0], pad_y[0], clk_pad[1], pad_y[1])
    lay.licon(clk_licon, poly_licon_y)
    # CLKB: pad under the riser, on to the first precharge gate; all four joined under the row
    lay.rect("poly", clkb_licon - poly_enc, pad_y[0], sa.gate["P3"] + gl, pad_y[1])
    lay.licon(clkb_licon, poly_licon_y)
    assert sa.gate["P2"] - (sa.gate["P3"] + gl) >= poly_space - 1e-9
    precharge = (sa.gate["P3"], sa.gate["P2"], sb.gate["P1"], sb.gate["P0"])
    for x in precharge:
        lay.rect("poly", x, under_bar[0], x + gl, pad_y[0] + 0.01 if x == precharge[0] else n_poly_high)
    lay.rect("poly", precharge[0], under_bar[0], precharge[-1] + gl, under_bar[1])
    assert sb.gate["N0a"] - (precharge[-1] + gl) >= poly_space - 1e-9

    # p fingers and one comb per input
    for i in range(len(P_ORDER)):
        for g in (f"a{i}", f"b{i}"):
            lay.rect("poly", ps.gate[g], comb[0], ps.gate[g] + gl, p_poly_high)
    blocks = {}
    for i, (_, j) in enumerate(P_ORDER):
        blocks.setdefault(j, []).append(i)
    for j, idx in blocks.items():
        assert idx == list(range(idx[0], idx[-1] + 1)), f"L{j} fingers are not side by side"
        lay.rect("poly", ps.gate[f"a{idx[0]}"], comb[0], ps.gate[f"b{idx[-1]}"] + gl, comb[1])
    # the fingers over the chain run on through the n row
    for g in ["b3"] + [f"{s}{i}" for i in (i11, i22, i33) for s in "ab"]:
        lay.rect("poly", ps.gate[g], n_poly_low, ps.gate[g] + gl, comb[1])
    lay.rect("poly", sb.gate["N0b"], n_poly_low, sb.gate["N0b"] + gl, pad_y[1])

    # pin row: li1 crossing it, left to right, and the pins placed between
    # a pin either covers the given li1 (the drop of its own output) or is placed freely
    row = [("pin", "CLK", None), ("wire", riser),
           ("pin", "Y3", (sa.contact["Y3"], sa.contact["Y3"] + lc)),
           ("pin", "Y2", (sa.contact["Y2"], sa.contact["Y2"] + lc)),
           ("pin", "Y1", (yc[l0[2]], yc[l0[2]] + lc)),
           ("pin", "Y0", (yc[l0[3]], yc[l0[3]] + lc)),
           ("wire", (sb.contact["Y0c"], sb.contact["Y0c"] + lc)),
           ("pin", "L0", None), ("pin", "L1", None),
           ("wire", (sc.contact["Y0"], sc.contact["Y0"] + lc)),
           ("wire", (sc.contact["Y1b"], sc.contact["Y1b"] + lc)),
           ("wire", (yc[i22], yc[i22] + lc)),
           ("pin", "L2", None), ("pin", "L3", None),
           ("wire", (sd.contact["Y2"], sd.contact["Y2"] + lc)),
           ("wire", (sd.contact["Y3b"], sd.contact["Y3b"] + lc))]
    place = {}
    right = clk_pin[0] - li_space
    for kind, name, span in ((k, *rest) if k == "pin" else (k, None, rest[0]) for k, *rest in row):
        if kind == "wire":
            assert name is None and span[0] - right >= li_space - 1e-9, f"pin row crowded at {span}"
            right = span[1]
            continue
        x0 = snap(right + li_space)
        if span is not None:
            x0 = max(x0, snap(span[1] - pin_width))
            assert x0 <= span[0] + 1e-9, f"pin {name} cannot cover its drop"
        place[name] = (x0, snap(x0 + pin_width))
        right = place[name][1]
    assert place["CLK"] == clk_pin
    assert right + li_edge <= lay.width + 1e-9, "pins do not fit"

    # input pads: each finger column meets a pad bar under its pin
    l0_licon = snap(place["L0"][0] + enc)
    lay.rect("poly", ps.gate["b3"], pad_y[0], l0_licon + lc + poly_enc, pad_y[1])
    l1_licon = snap(place["L1"][1] - enc - lc)
    lay.rect("poly", l1_licon - poly_enc, pad_y[0], ps.gate[f"b{i11}"] + gl, pad_y[1])
    l2_licon = snap(place["L2"][0] + enc)
    lay.rect("poly", ps.gate[f"a{i22}"], pad_y[0], l2_licon + lc + poly_enc, pad_y[1])
    l3_licon = snap(place["L3"][0] + enc)
    lay.rect("poly", l3_licon - poly_enc, pad_y[0], ps.gate[f"b{i33}"] + gl, pad_y[1])
    for x in (l0_licon, l1_licon, l2_licon, l3_licon):
        lay.licon(x, poly_licon_y)
    assert l1_licon - poly_enc - (l0_licon + lc + poly_enc) >= poly_space - 1e-9
    assert ps.gate[f"a{i22}"] - (ps.gate[f"b{i11}"] + gl) >= poly_space - 1e-9
    assert l3_licon - poly_enc - (l2_licon + lc + poly_enc) >= poly_space - 1e-9

    # npc over every poly licon
    npc_enc = v("npc_enc_licon")
    lay.rect("npc", 0, poly_licon_y - npc_enc, lay.width, poly_licon_y + lc + npc_enc)

    # signal pins: label and pin shape, one call each
    lay.pin("CLK", place["CLK"][0], pin_row[0], place["CLK"][1], pin_row[1])
    lay.pin("Y3", place["Y3"][0], pin_row[0], place["Y3"][1], pin_row[1])
    lay.pin("Y2", place["Y2"][0], pin_row[0], place["Y2"][1], pin_row[1])
    lay.pin("Y1", place["Y1"][0], pin_row[0], place["Y1"][1], pin_row[1])
    lay.pin("Y0", place["Y0"][0], pin_row[0], place["Y0"][1], pin_row[1])
    lay.pin("L0", place["L0"][0], pin_row[0], place["L0"][1], pin_row[1])
    lay.pin("L1", place["L1"][0], pin_row[0], place["L1"][1], pin_row[1])
    lay.pin("L2", place["L2"][0], pin_row[0], place["L2"][1], pin_row[1])
    lay.pin("L3", place["L3"][0], pin_row[0], place["L3"][1], pin_row[1])

    lay.write(out_path)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2])
