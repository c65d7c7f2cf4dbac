#!/usr/bin/env python3
"""Layout of the unfooted high-skew MS-CMOS NAND4, dp_msnand4_1."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from dense_pulse.draw import Cell, Strip, size_table_devices, snap  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
SITES = {"dp_msnand4_1": 10}
INPUTS = "ABCD"


def devices(cell):
    return size_table_devices(HERE / f"{cell}.sizes.toml")


def snap_up(value):
    return round(-(-round(value * 1000) // 5) * 5 / 1000, 3)


def snap_down(value):
    return round(round(value * 1000) // 5 * 5 / 1000, 3)


def draw(cell_name, out_path):
    lay = Cell(cell_name, SITES[cell_name])
    dev = devices(cell_name)
    v = lay.v
    lc, gl = v("licon_size"), v("gate_min_l")
    li_space, enc = v("li_space"), v("li_enc_licon_end")
    gate_gap, poly_space = v("licon_gate_space"), v("poly_space")
    pin_width = v("pin_min_width")
    edge = v("diff_space") / 2
    li_edge = li_space / 2

    for name in INPUTS:
        assert dev[f"MP{name}"]["fingers"] == 2, name
        assert dev[f"MN{name}"]["fingers"] == 1, name
    for name in ("MNP", "MNI", "MPI"):
        assert dev[name]["fingers"] == 1, name
    wk = dev["MPA"]["finger_w"]
    wi = dev["MPI"]["finger_w"]
    wn = dev["MNA"]["finger_w"]
    assert all(dev[f"MP{n}"]["finger_w"] == wk for n in INPUTS)
    assert all(dev[n]["finger_w"] == wn for n in ("MNB", "MNC", "MND", "MNP", "MNI"))
    assert wi < wk

    lay.frame()

    # vertical plan: one li1 track under the pin row and one over it
    rail_li_top = v("rail_li1_width") / 2
    rail_li_low = lay.height - rail_li_top
    n_diff = (rail_li_top + li_space, rail_li_top + li_space + wn)
    n_licon = rail_li_top + li_space + enc
    assert n_licon + lc + v("diff_enc_licon") <= n_diff[1] + 1e-9, "n fingers too narrow"
    low_track = (n_licon + lc + enc + li_space, n_licon + 2 * lc + enc + li_space)

    track = v("met1_y_offset") + v("met1_y_pitch") * 3
    half = v("mcon_size") / 2
    pin_row = (low_track[1] + li_space, 2 * track - low_track[1] - li_space)
    assert pin_row[0] <= track - half + 1e-9 and track + half <= pin_row[1] + 1e-9

    high_track = (pin_row[1] + li_space, pin_row[1] + li_space + lc)
    p_licon = high_track[1] + li_space + enc
    p_diff_low = v("pdiff_y_high") - wk
    narrow_low = v("pdiff_y_high") - wi
    assert p_diff_low + v("diff_enc_licon") <= p_licon + 1e-9
    # a second licon on the wide p contacts, where it fits under the rail's li1
    p_licon_2 = p_licon + 2 * lc
    if p_licon_2 + lc + v("diff_enc_licon") > v("pdiff_y_high") + 1e-9 \
            or p_licon_2 + lc + enc + li_space > rail_li_low + 1e-9:
        p_licon_2 = None
    narrow_licon = narrow_low + v("diff_enc_licon")

    poly_licon_y = pin_row[0]
    pad_y = (poly_licon_y - v("poly_enc_licon_end"), poly_licon_y + lc + v("poly_enc_licon_end"))
    u_bar = (p_diff_low - v("poly_diff_space") - gl, p_diff_low - v("poly_diff_space"))
    assert u_bar[0] - pad_y[1] >= poly_space - 1e-9
    assert poly_licon_y - n_diff[1] >= v("poly_licon_diff_space") - 1e-9
    assert p_diff_low - poly_licon_y - lc >= v("poly_licon_diff_space") - 1e-9
    n_poly_low = n_diff[0] - v("poly_past_diff")
    p_poly_high = v("pdiff_y_high") + v("poly_past_diff")

    # horizontal plan, left end: CLK pin, then the CLKB riser that crosses the pin row
    # between the CLK pin and the first Y contact of the p row
    clk_pin = (li_edge, li_edge + pin_width)
    riser = (clk_pin[1] + li_space, clk_pin[1] + li_space + lc)
    # the step of the p diffusion stands off the CLK poly, and the first data finger keeps
    # a full source length of wide diffusion before it
    step_contact = v("poly_diff_space") + v("diff_past_poly")
    first_y_offset = v("diff_enc_licon_end") + lc + gate_gap + 2 * gl + step_contact + gate_gap
    x_start = max(edge, snap_up(riser[1] + li_space - first_y_offset))

    p_items = [("c", "CLKB"), ("g", "I"), ("c", "P0", step_contact)]
    for i, name in enumerate(INPUTS):
        p_items += [("g", f"{name}1"), ("c", f"Y{i}"), ("g", f"{name}2"),
                    ("c", f"P{i + 1}")]
    ps = Strip(lay, x_start, p_items)
    assert ps.contact["Y0"] >= riser[1] + li_space - 1e-9
    assert step_contact >= 2 * gate_gap + lc - 1e-9
    assert ps.x1 + edge <= lay.width + 1e-9, "p row does not fit"
    step = snap(ps.gate["I"] + gl + v("poly_diff_space"))

    # CLK pad and licon under the CLK pin, the precharge licon one poly space further
    x_clk = ps.gate["I"]
    clk_licon = min(clk_pin[1] - enc - lc, x_clk + gl + v("poly_enc_licon") - lc)
    assert clk_licon >= clk_pin[0] + enc - 1e-9
    clk_pad = (min(clk_licon - v("poly_enc_licon"), x_clk), max(clk_licon + lc + v("poly_enc_licon"), x_clk + gl))
    pre_licon = snap(clk_pad[1] + poly_space + v("poly_enc_licon"))
    pre_pad = (pre_licon - v("poly_enc_licon"), pre_licon + lc + v("poly_enc_licon"))
    assert pre_licon <= riser[1] + 1e-9, "precharge licon misses the CLKB riser"
    clkb_piece = (pre_licon, pre_licon + lc)
    # the li1 over the precharge licon ends low enough to clear the corner of the Y strap
    corner_x = ps.contact["Y0"] - clkb_piece[1]
    pre_licon_y = poly_licon_y
    if corner_x < li_space:
        clear = high_track[0] - math.sqrt(li_space ** 2 - corner_x ** 2)
        pre_licon_y = min(poly_licon_y, snap_down(clear - enc - lc))
    pre_pad_y = (pre_licon_y - v("poly_enc_licon_end"), pre_licon_y + lc + v("poly_enc_licon_end"))
    assert pre_licon_y - n_diff[1] >= v("poly_licon_diff_space") - 1e-9

    # n row: clock inverter, precharge, Y contact clear of CLKB, then the stack
    n_y_licon = clkb_piece[1] + li_space
    vgnd_width = 2 * gate_gap + lc
    gate_p = snap(x_clk + gl + vgnd_width)
    assert pre_pad[0] <= gate_p and gate_p + gl <= pre_pad[1] + 1e-9
    n_start = snap(x_clk - v("diff_enc_licon_end") - lc - gate_gap)
    gate_a = snap(n_y_licon + lc + gate_gap)

    # input pins left to right, each licon on a pad reached by its own straight column
    pin_x = clkb_piece[1] + li_space
    column = {}
    licon = {}
    pads = {}
    bars = {}
    left_poly = pre_pad[1]
    for name in INPUTS:
        pin = (pin_x, pin_x + pin_width)
        f1, f2 = ps.gate[f"{name}1"], ps.gate[f"{name}2"]
        lowest = max(pin[0] + enc, left_poly + poly_space + v("poly_enc_licon"))
        highest = pin[1] - enc - lc
        if name == INPUTS[0]:
            col = gate_a
        else:
            col = min(max(snap(lowest + (lc - gl) / 2), f1), f2)
        x_licon = min(max(snap(col - (lc - gl) / 2), lowest), highest)
        assert lowest <= x_licon <= highest + 1e-9, f"licon of {name} does not fit its pin"
        pad = (min(x_licon - v("poly_enc_licon"), col), max(x_licon + lc + v("poly_enc_licon"), col + gl))
        assert pad[0] - left_poly >= poly_space - 1e-9, f"pad of {name} too close"
        bar = (min(f1, col), max(f2 + gl, col + gl))
        if bars:
            assert bar[0] - list(bars.values())[-1][1] >= poly_space - 1e-9, f"bar of {name} too close"
        column[name], licon[name], pads[name], bars[name] = col, x_licon, pad, bar
        lay.pin(name, pin[0], pin_row[0], pin[1], pin_row[1])
        left_poly = pad[1]
        pin_x = pin[1] + li_space
    y_pin = (pin_x, pin_x + pin_width)
    assert y_pin[1] + li_edge <= lay.width + 1e-9, "pins do not fit"

    n_items = [("c", "CLKB"), ("g", "I"), ("c", "G0", vgnd_width), ("g", "P"),
               ("c", "Y", snap(gate_a - gate_p - gl)), ("g", "A")]
    for prev, name in zip(INPUTS, INPUTS[1:]):
        gap = snap(column[name] - column[prev] - gl)
        assert gap >= poly_space - 1e-9
        n_items += [("s", gap), ("g", name)]
    n_items.append(("c", "G1"))
    ns = Strip(lay, n_start, n_items)
    assert ns.gate["I"] == x_clk and ns.gate["P"] == gate_p
    assert ns.contact["Y"] == snap(n_y_licon), (ns.contact["Y"], n_y_licon)
    assert all(ns.gate[name] == column[name] for name in INPUTS)

    # diffusion
    lay.rect("diff", ns.x0, n_diff[0], ns.x1, n_diff[1])
    assert step + v("diff_past_poly") <= ps.gate["A1"] + 1e-9
    lay.rect("diff", ps.x0, narrow_low, step, v("pdiff_y_high"))
    lay.rect("diff", step, p_diff_low, ps.x1, v("pdiff_y_high"))

    # n contacts: supplies down to the rail, CLKB and Y up to the low track
    for name, x in ns.contact.items():
        lay.licon(x, n_licon)
        if name.startswith("G"):
            lay.rect("li1", x, 0, x + lc, n_licon + lc + enc)
        else:
            lay.rect("li1", x, n_licon - enc, x + lc, low_track[1])

    # p contacts: VPWR up to the rail, Y down to the high track strap
    for name, x in ps.contact.items():
        narrow = x < step + v("diff_enc_licon")
        levels = [narrow_licon] if narrow else [p_licon] + ([p_licon_2] if p_licon_2 else [])
        for y in levels:
            lay.licon(x, y)
        if name.startswith("P"):
            lay.rect("li1", x, levels[0] - enc, x + lc, rail_li_low + 0.01)
        else:
            lay.rect("li1", x, high_track[0], x + lc, levels[-1] + lc + enc)

    # CLKB: n contact, low track, riser, precharge licon, high track, p contact
    x_n = ns.contact["CLKB"]
    x_p = ps.contact["CLKB"]
    lay.rect("li1", x_n, low_track[0], clkb_piece[1], low_track[1])
    lay.rect("li1", clkb_piece[0], low_track[0], clkb_piece[1], pre_licon_y + lc + enc)
    lay.rect("li1", riser[0], low_track[0], riser[1], high_track[1])
    lay.rect("li1", x_p, high_track[0], riser[1], high_track[1])

    # Y: strap under the p contacts, low track from the n contact, both into the Y pin
    y_column = (y_pin[0], y_pin[0] + lc)
    lay.rect("li1", ps.contact["Y0"], high_track[0], y_column[1], high_track[1])
    lay.rect("li1", ns.contact["Y"], low_track[0], y_column[1], low_track[1])
    lay.rect("li1", y_column[0], low_track[0], y_column[1], high_track[1])
    lay.pin("Y", y_pin[0], pin_row[0], y_pin[1], pin_row[1])

    # poly: CLK through both rows, precharge gate up to its pad
    lay.rect("poly", x_clk, n_poly_low, x_clk + gl, p_poly_high)
    lay.rect("poly", clk_pad[0], pad_y[0], clk_pad[1], pad_y[1])
    lay.licon(clk_licon, poly_licon_y)
    lay.rect("poly", gate_p, n_poly_low, gate_p + gl, pre_pad_y[1])
    lay.rect("poly", pre_pad[0], pre_pad_y[0], pre_pad[1], pre_pad_y[1])
    lay.licon(pre_licon, pre_licon_y)

    # poly: each input's column, U bar, fingers and pad
    for name in INPUTS:
        col = column[name]
        lay.rect("poly", col, n_poly_low, col + gl, u_bar[1])
        lay.rect("poly", bars[name][0], u_bar[0], bars[name][1], u_bar[1])
        for finger in (f"{name}1", f"{name}2"):
            lay.rect("poly", ps.gate[finger], u_bar[0], ps.gate[finger] + gl, p_poly_high)
        lay.rect("poly", pads[name][0], pad_y[0], pads[name][1], pad_y[1])
        lay.licon(licon[name], poly_licon_y)

    # npc over the poly licons, the CLK pin
    npc_enc = v("npc_enc_licon")
    lay.rect("npc", 0, min(pre_licon_y, poly_licon_y) - npc_enc, lay.width, poly_licon_y + lc + npc_enc)
    lay.pin("CLK", clk_pin[0], pin_row[0], clk_pin[1], pin_row[1])

    lay.write(out_path)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2])
