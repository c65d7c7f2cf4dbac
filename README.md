# dense-pulse

dense-pulse is a small add-on library for sky130_fd_sc_hd. It gives designers of CAM match resolution and arbiters the clocked priority-encode gates of *High Speed Performance and Energy Efficient 256-bit CMOS Priority Encoder* (MS-CMOS lookahead gates, M2CMOS decision blocks and the dynamic-inversion priority cell), and later the single-phase registers and pulsed latches that feed them. Every cell is drawn on the hd template, so it sits in hd rows, abuts hd cells on both sides and shares their taps.

## Design

The library's first cell is dp_msnor4f_1, the footed low-skew MS-CMOS NOR4 of section 3A of the paper, which the encoder uses as its lookahead stage. While CLK is 0 the gate precharges Y to 1 through a clocked pMOS, and the footer keeps the pull-down off whatever the inputs do. While CLK is 1 the inputs may only rise, and any input at 1 pulls Y down through its nMOS and the footer. The pull-up of a static NOR4 is still there, scaled down by the skew ratio, and serves as the keeper that holds Y high against leakage and noise.

| port | direction | function |
|---|---|---|
| A, B, C, D | input | data, monotonic (rising only) while CLK = 1 |
| CLK | input | evaluate while 1, precharge while 0 |
| Y | output | !(A \| B \| C \| D) while CLK = 1, 1 while CLK = 0 |
| VPWR, VGND | supply | met1 rails shared with the row |
| VPB, VNB | body | nwell and substrate, tied by the row's hd tap cells |

The devices come from the size table `cells/msnor4f/dp_msnor4f_1.sizes.toml` (see Sizing below). The inputs are 0.63 um nfet_01v8 over a 1.26 um footer, so every critical path drives like the 0.42 um unit nMOS. The keeper stack is four 1.38 um pfet_01v8_hvt in series, each folded into two 0.69 um fingers. The precharge device is 0.42 um.

The layout is drawn by `cells/msnor4f/layout.py` with the gdstk routines of `dense_pulse/draw.py`, on the hd template of `tech/template.toml`. It is 13 sites (5.98 um) wide, against 5 sites for sky130_fd_sc_hd__nor4_1. In the p row each keeper device has its two fingers side by side, so each input's poly is one U over a single n gate, and three diffusion strips hold the precharge device with D, then C, then B and A. The stack's inner nodes are strapped in li1 below and above the p contacts. In the n row the footer pair sits under the precharge gate, so one poly column carries CLK to both. The inputs sit in two strips whose Y contacts share one li1 strap and whose footer contacts share another. Every signal pin is an li1 bar 0.51 um wide on the horizontal met1 track at y = 1.19 um, so each pin holds a whole mcon on a vertical track at all 17 placement offsets. The cell has no taps, like the hd cells, and its rails, wells and implants follow hd's, so it abuts hd cells in both flips.

| view | file | written by |
|---|---|---|
| schematic | `cells/msnor4f/dp_msnor4f_1.spice` | `python -m dense_pulse.sizing`, from the size table |
| layout | `build/gds/dp_msnor4f_1.gds` (not committed) | `cells/msnor4f/layout.py` |
| LEF | `cells/msnor4f/dp_msnor4f_1.lef`, merged in `lib/dense_pulse.lef` | `python -m dense_pulse.lef`, from the built GDS (`make lef-commit` copies them) |
| Verilog | `cells/msnor4f/dp_msnor4f_1.v` | written by hand, functional only |

### Sign-off status

`make test` ends in `SIGNOFF OPEN`. On the run named in the CI timing table below, drc (KLayout and Magic), abutment, lvs, pex, lef, original and rebuilt passed for dp_msnor4f_1, and so did the spec row pin_access_cell (1 on-grid access point on every pin, at least 1 required). The checks that need Liberty (logic, liberty and arcs), the routed block and every other spec row stand in `signoff/pending` with their reasons, together with the cells, faults and block of the plan that are not built yet. The lock check passed in the work tree, where the locked files lie beside the project. The timed clone lay in a scratch folder without them, so lock was not applicable there. The stretch row pin_access_cell_two (2 points per pin) is missed, because the pins are 0.19 um tall and meet only one horizontal track. Since that run the keeper bench was added, and `signoff run signoff/dense_pulse.toml --only spec` passed the rows keeper_min_dp_msnor4f_1 and keeper_end_dp_msnor4f_1 at tt and ss on the extracted layout.

## Setting up and testing

Two commands set up a fresh machine and test it:

```
make setup      # Python venv with the pinned packages of requirements.txt
make test       # rebuilds every cell and view, runs our tests, then `signoff run`
```

`make` alone builds the layouts and LEF views into `build/`.

The project needs the machine's `signoff` command, which is the library's sign-off. Only its last line, `SIGNOFF PASS`, means the library is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which `make test` prints.

## Tools

The project needs these tools of the machine, and `.ci/run` installs the Debian packages that the build itself calls (make, patch, rsync):

| tool | used for |
|---|---|
| `signoff` | the library's sign-off (`signoff run signoff/dense_pulse.toml`); only its last line `SIGNOFF PASS` is signed off |
| ngspice | the unit pMOS run and the schematic load test |
| Icarus Verilog (`iverilog`, `vvp`) | the Verilog model's test |
| the sky130A kit under `$PDK_ROOT` | hd GDS, LEF and the kit's DRC rules for the template, device models |
| the sky130hd platform under `$FLOW_HOME` | the routing track file for the template |

Python packages are pinned in `requirements.txt`: gdstk draws, c4m-pdk-sky130 supplies design-rule values, c4m-flexcell is kept for the test that records why we do not draw with it, and pytest runs the tests.

## Template

Every number the layout code needs about the sky130_fd_sc_hd template is in `tech/template.toml`. The `[template]` table holds the row geometry (height, site, rails, well and implant edges, routing tracks, and the VPB and VNB label and pin layers). The `[layer]` table holds GDS layer and datatype pairs, and `[rule]` holds the design rules we draw to. Each item is a value with a `source` string that says where it came from. Layout code reads the table with `dense_pulse.template.load()`.

`tech/make_template.py` writes the table. It measures the template in the kit's hd GDS and LEF on nor4_1, nand4_1, inv_1, dfxtp_1 and conb_1 and stops if the cells disagree by even 1 nm. The tracks come from the sky130hd platform's track file. Layers and rules come from c4m-pdk-sky130 and are checked against the kit's KLayout layer properties and DRC decks. Where the two differ on a rule we keep the stricter value, which today only happens for the hvtp enclosure of the pfet gate (0.18 um in the kit deck, 0.07 um in c4m-pdk-sky130). c4m-pdk-sky130 gives diffusion and tap a single end enclosure of licon, the 0.12 um tap rule licon.7, so `tap_enc_licon_end` keeps that value and `diff_enc_licon_end` takes licon.5c (0.06 um) from the kit's Magic rules, the only kit deck that states it. The only value typed by hand is `pin_min_width`, a design choice. After a kit or package update we regenerate it with

```
.venv/bin/python tech/make_template.py
```

and `make template` runs the same script with `--check`, which prints a diff and fails when the committed table no longer matches the kit.

Note that conb_1 has no diffusion, so it is left out of the psdm edges and of the diffusion envelope (`ndiff_y_low`, `pdiff_y_high` and the two maximum heights). That envelope describes the four reference cells and not the whole library. Some hd cells go further, for example a41oi_1 starts its n diffusion at 0.195 um.

### Why we draw with gdstk

We first tried c4m-flexcell 0.4.7 with c4m-pdk-sky130 0.2.7. `tests/cases/flexcell_hd_canvas.py` builds a canvas the way c4m-pdk-sky130 builds its own 5.60 um one, but with the hd numbers (2.72 um height, 0.46 um grid, 0.48 um rails, nwell edge at 1.305 um), and asks it for an inverter and a flip-flop. The output below is trimmed to the boundary, pin, nwell and met1 lines.

```
$ .venv/bin/python tests/cases/flexcell_hd_canvas.py
c4m-flexcell 0.4.7, c4m-pdk-sky130 0.2.7
inv_x1 boundary 0.000 0.000 1.380 2.720
inv_x1 li.pin 0.000 0.000 1.380 0.480
inv_x1 nwm -0.180 1.305 1.560 2.900
inv_x1 li.pin 0.000 2.240 1.380 2.720
inv_x1 li.pin 0.605 0.650 0.775 2.070
inv_x1 li.pin 0.175 0.650 0.345 2.070
inv_x1 m1 none
inv_x1 m1.pin none
dff_x1 raises AssertionError in geometry.py from_size: no message
```

The inverter is built, but not on the hd template. Its supply rails are li pins drawn inside the cell (0 to 0.48 um and 2.24 to 2.72 um), and the cell has no met1 at all. An hd cell has 0.48 um met1 rails centred on its top and bottom edges over a 0.17 um li rail, so the two cannot share a row. The nwell overhang is 0.18 um where hd uses 0.19 um. The flip-flop is not built at all, because pdkmaster is asked for a transistor rectangle without height and stops on a bare AssertionError.

So we draw our cells with gdstk straight from the template table. `tests/test_flexcell.py` runs the script and fails when its output changes, so a c4m update that starts to fit the hd template shows up.

## Sizing

Each cell has one size table, `cells/<family>/<cell>.sizes.toml`, which lists every device with its nets, total width, finger count and the rule that set it. The schematic writer and the layout generator both read this table by device name, so the schematic is never derived from the layout. `python -m dense_pulse.sizing` writes the tables, the schematics `cells/<family>/<cell>.spice`, the log `cells/sizing.log` and the report `cells/sizing.md`. With `--check` it rebuilds them in memory and prints a diff if a committed file differs (`make sizing` runs this, and so do the tests).

The rules follow section 4A of the paper, with SKY130 values:

| rule | value |
|---|---|
| unit nMOS | 0.42 um nfet_01v8, the smallest legal width |
| unit pMOS | the pfet_01v8_hvt width whose saturation current at tt, 25 C and \|Vgs\| = \|Vds\| = 1.8 V reaches that of the unit nMOS, rounded up to 0.01 um (from `tech/unit_pmos.toml`) |
| critical path | the series-equivalent width 1/sum(1/w) of every critical path is at least the unit nMOS times the drive |
| skew ratio | non-critical devices get their balanced width over 4 in MS-CMOS gates (2 in M2CMOS blocks), at least 0.42 um |
| footer | at least half of the total width of the devices it serves |
| keeper | 10 % of the pull-down width it fights, at least 0.42 um |
| drive | drive 2 doubles the critical network and the footer |
| fingers | nMOS fingers up to 0.65 um, pMOS fingers up to 1.0 um, the fewest equal fingers with the total rounded up to split evenly |
| grid | every width a multiple of 0.005 um, every length 0.15 um |

All widths are computed in whole nanometres with exact fractions, so a rule such as 10 % of 4.20 um lands on 0.42 um without float noise. When a floored rule gives exactly 0.42 um, the device sits on the minimum just as if the minimum had won, and we log it as a tie. A keeper that fights 4.20 um is therefore 0.42 um with a tie in the log, while one that fights 4.25 um is 0.425 um and is not logged. The log also lists every choice that the rules leave open, such as the size of a precharge device.

The unit pMOS comes from one ngspice process (`python -m dense_pulse.sizing --unit-pmos`, about 10 s). It bisects the pMOS width in 0.01 um steps between 0.42 and 4.00 um, at most 12 steps, and then rewrites `tech/unit_pmos.toml` and every output. The record also holds a hand estimate, the nMOS current over the pMOS current at 1.0 um, scaled linearly in width. The loader refuses a record whose search result and hand estimate differ by more than 10 %, whose currents do not bracket the nMOS current, or whose nMOS current is far from 0.2 mA (which would point to a unit error in the widths).

`dense_pulse/spice.py` runs each deck with `ngspice -b` in its own folder under `build/`, next to a `.spiceinit` with the kit's settings and one thread. It raises on a non-zero exit, on any error line, and on a wanted value that is missing, printed twice or unreadable.

The report estimates each cell's width from a fold of its busier row into diffusion strips and sets it beside the kit counterpart's width from the kit LEF. Once a drawn layout's LEF is committed as `cells/<family>/<cell>.lef`, the report also gives the drawn width, so the generator must be rerun after that commit.

## Keeper bench

`benches/keeper.py` measures how well a clocked gate holds its output while no input evaluates. signoff runs it once per corner as the command of the `keeper_<cell>` benches, for example `python -m benches.keeper dp_msnand4_1 --held low --inputs A B C D`. The bench writes its own ngspice deck around the netlist that signoff hands it, with every output of the size table on 10 fF. CLK rises after 10 ns of precharge and stays high for 1 us. 10 ns after the rising edge every data input moves a quarter of VDD towards its evaluating level (to 0.25 VDD on the footed NOR4, to 0.75 VDD on the NAND4) for 500 ns, and all edges take 100 ps. The transient steps at most 1 ns, and the bench refuses a waveform with a wider step inside the evaluate phase.

The level of a node held high is V/VDD, and that of a node held low is (VDD - V)/VDD. Anything past the held rail counts as 100 %, so clock feedthrough never lowers the figure. The bench prints three figures, each the least over the outputs:

| figure | meaning |
|---|---|
| held_min_pct | lowest level during the evaluate phase (spec rows keeper_min_*, at least 80 %) |
| held_end_pct | level at the end of the evaluate phase (spec rows keeper_end_*, at least 95 %) |
| held_noise_pct | level at the end of the noise hold, where the node has settled against the inputs |

On the three cells of today the lowest level comes from coupling when the inputs return, at 520.2 ns, and not from the steady pull of the inputs. In the footed NOR4 at tt one 0.63 um input at 0.45 V conducts about 12 nA, while the keeper stack, whose gates also sit at 0.45 V, sources about 7 uA at a droop of 0.18 V. So Y settles about 1 mV below VDD, and a DC operating point with CLK = 1 and the inputs at their noise level gives the same held_noise_pct within 1 % of the droop (`tests/test_keeper.py` runs this comparison for dp_msnor4f_1 and dp_msnand4_1).

| cell | netlist | tt min / end / noise (%) | ss min / end / noise (%) |
|---|---|---|---|
| dp_msnor4f_1 | extracted | 94.90 / 100.00 / 99.94 | 94.89 / 100.00 / 99.90 |
| dp_msnor4f_1 | schematic | 94.59 / 100.00 / 99.94 | 94.49 / 100.00 / 99.90 |
| dp_msnor4f_2 | schematic | 93.96 / 100.00 / 99.89 | 93.83 / 100.00 / 99.80 |
| dp_msnand4_1 | schematic | 97.64 / 100.00 / 99.99 | 97.25 / 100.00 / 99.95 |

With the four keeper pMOS (eight fingers) and the stack's wiring capacitance deleted from a scratch copy of the extracted dp_msnor4f_1, Y drains through the inputs and the bench gives 34.4 % (tt) and 28.4 % (ss) for both held_min_pct and held_end_pct, so both rows fail.

## CI budget

CI must end within 60 minutes on a 2-core machine, and we plan for 50. The table gives each step of `make test` as timed on 2026-12-20 in a fresh clone of main at commit d7afd03, on two cores of the session machine (`taskset -c 0,1`), with an empty HOME. `signoff run` runs its checks in parallel, so its per-check times (from its `report.json`) add up to more than its wall time.

| step | command | 2 cores |
|---|---|---|
| apt lists and packages | `apt-get update`, `apt-get install make patch rsync python3-venv` (already installed) | 4 s |
| Python set-up | `make setup` (pip from an empty cache) | 42 s |
| template check | `make template` | 6 s |
| sizing check | `make sizing` | 0.2 s |
| layout | `make layout` | 0.3 s |
| LEF | `make lef` | 0.8 s |
| extraction | `signoff extract signoff/dense_pulse.toml dp_msnor4f_1` | 2 s |
| our tests | `make pytest` (147 tests) | 39 s |
| `signoff run`, wall | | 13 s |
| of which drc (KLayout and Magic) | | 8.1 s |
| abutment (15 junctions in 7 rows) | | 11.5 s |
| lvs, pex, lef, original | | 1.4, 1.5, 2.1, 1.3 s |
| spec (pin-access bench at two corners) | | 8.3 s |
| logic, liberty, arcs, rebuilt | open or trivial without Liberty | under 1 s |
| total | | about 1.8 minutes |

The whole of `.ci/run` on all 8 cores of the same machine took 86 s after its apt step.

### Estimate for the whole library

The plan has 11 cells and one routed block. From the run above and the plan's own figures, on 2 cores:

| step | estimate | basis |
|---|---|---|
| set-up | 2 min | measured 46 s, plus margin for a cold apt |
| layouts, LEF, extraction | 1 min | 3 s per cell measured |
| characterisation, 11 cells at 2 corners | 20 to 25 min | not measured yet; 22 ngspice processes of 8 to 10 s model load, about 400 transients of 0.1 to 0.5 s per cell and corner, and capped bisections, on 2 workers |
| block place and route | 6 min | the plan's budget, not measured yet |
| our tests and block benches | 4 min | 39 s measured, plus Icarus on 2,137 vectors and the extracted worst case at 2 corners |
| `signoff run` | 8 to 10 min | drc about 8 s per cell, abutment growing with about 400 junctions, logic, liberty and arcs at both corners, the routed block's DRC and LVS, and 6 planted faults |
| total | 41 to 48 min | against 60 |

Characterisation dominates, then `signoff run`, whose cost grows with the abutment array and the faults, each of which rebuilds and checks a copy. Sign-off of the drawn views is cheap: one cell's drc, lvs, pex, lef and original took under 10 s of wall time. The characterisation work times dp_pe4di_1 at both corners and sets this estimate again from that run.
