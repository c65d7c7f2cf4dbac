# dense-pulse

dense-pulse is a small add-on library for sky130_fd_sc_hd. It gives designers of CAM match resolution and arbiters the clocked priority-encode gates of *High Speed Performance and Energy Efficient 256-bit CMOS Priority Encoder* (MS-CMOS lookahead gates, M2CMOS decision blocks and the dynamic-inversion priority cell), and later the single-phase registers and pulsed latches that feed them. Every cell is drawn on the hd template, so it sits in hd rows, abuts hd cells on both sides and shares their taps.

## Design

The library holds five clocked gates so far, the MS-CMOS lookahead and valid-flag gates of section 3A of the paper, the M2CMOS NAND decision block of section 3B and the dynamic-inversion priority cell of section 3C, and one register, the true single-phase clock flip-flop dp_tspcdff_1 that feeds and captures them. Every clocked cell has one clock pin, CLK, and evaluates while CLK is 1 and precharges while CLK is 0. While CLK is 1 the data inputs may only move away from their idle level (the level at which the outputs keep their precharged values), so each output makes at most one transition in each evaluate phase.

| cell | function while CLK = 1 | precharged outputs | sites | kit counterpart (sites) |
|---|---|---|---|---|
| dp_msnor4f_1 | Y = !(A \| B \| C \| D) | 1 | 13 | sky130_fd_sc_hd__nor4_1 (5) |
| dp_msnor4f_2 | the same, drive 2 | 1 | 14 | sky130_fd_sc_hd__nor4_2 (10) |
| dp_msnand4_1 | Y = !(A & B & C & D) | 0 | 10 | sky130_fd_sc_hd__nand4_1 (5) |
| dp_m2nand4_1 | Yk = !(L0 & ... & Lk), k = 0 to 3 | 0 | 21 | sky130_fd_sc_hd__nand4_1 (5) |
| dp_pe4di_1 | EPk = Dk & !D0 & ... & !D(k-1) & !N | 0 | 28 | sky130_fd_sc_hd__nor4_1 (5) |
| dp_tspcdff_1 | Q takes D at CLK rising | none | 22 | sky130_fd_sc_hd__dfxtp_1 (16) |

| port | direction | function |
|---|---|---|
| A, B, C, D | input | data, idle at 0 on the NOR4s and at 1 on the NAND4 |
| L0 to L3 | input | data of dp_m2nand4_1, idle at 1, the lookahead signals (Lj = 1 when group j holds no 1) |
| D0 to D3 | input | data of dp_pe4di_1, idle at 0, D0 the highest priority |
| N | input | kill of dp_pe4di_1, idle at 0, driven by Y(j-1) of dp_m2nand4_1 |
| CLK | input | evaluate while 1, precharge while 0 (the register captures on its rising edge) |
| Y, Y0 to Y3, EP0 to EP3 | output | the function above while CLK = 1, the precharged level while CLK = 0 |
| D, Q | input, output | data and output of dp_tspcdff_1 |
| VPWR, VGND | supply | met1 rails shared with the row |
| VPB, VNB | body | nwell and substrate, tied by the row's hd tap cells |

dp_msnor4f_1 and dp_msnor4f_2 are the footed low-skew NOR4. While CLK is 0 a clocked pMOS precharges Y to 1, and the footer keeps the pull-down off whatever the inputs do. While CLK is 1 any input at 1 pulls Y down through its nMOS and the footer. The pull-up of a static NOR4 is still there, scaled down by the skew ratio, and is the keeper that holds Y high against leakage and noise. In dp_msnor4f_1 the inputs are 0.63 um nfet_01v8 over a 1.26 um footer, so every critical path drives like the 0.42 um unit nMOS. The keeper stack is four 1.38 um pfet_01v8_hvt in series, each folded into two 0.69 um fingers, and the precharge device is 0.42 um. dp_msnor4f_2 doubles the inputs and the footer (1.26 um and 2.52 um) and keeps the rest.

dp_msnand4_1 is the unfooted high-skew NAND4 that gives the encoder's valid flag. A two-device inverter inside the cell makes CLKB, and while CLK is 0 a 0.42 um nMOS on CLKB precharges Y to 0. While CLK is 1 any input that falls pulls Y up through its 1.38 um pMOS (the unit pMOS), and the four 0.42 um nMOS in series are the keeper that holds Y low while every input is high. Having no footer, the gate needs its inputs at 1 while CLK is 0, since a low input fights the precharge device. The encoder meets this because the NOR4 stages that drive it precharge high, and the signoff configuration states it as `legal = "CLK | (A & B & C & D)"`.

dp_m2nand4_1 is the M2CMOS NAND block. Each output Yk has its own parallel pMOS network, one 1.38 um pMOS for each of L0 to Lk (10 devices, each folded into two 0.69 um fingers), and its own 0.42 um precharge nMOS on CLKB, which a minimum inverter inside the cell makes from CLK. The four NANDs share one nMOS chain as their keeper: Y3 to Y2 through L3, Y2 to Y1 through L2, Y1 to Y0 through L1 and Y0 to VGND through L0. That chain gives each output exactly its NAND pull-down with 4 devices where four separate stacks take 10. Each chain device carries the pull-down of Y3, so it is sized from the balanced 4-input stack (1.68 um) over the skew ratio 2, 0.84 um in two fingers. Like dp_msnand4_1 the block is unfooted, so L0 to L3 must stand at 1 while CLK is 0 (`legal = "CLK | (L0 & L1 & L2 & L3)"`). Note that while the inputs above L0 are high the chain ties all four outputs together, so a falling L0 lifts all of them at once and each sees the others' loads. The characteriser finds this all-high side state the slowest for every data arc. Its Liberty tables were characterised with Y0 to Y3 all on the table's load, so they hold for equal loads. Where the chain ties outputs together, as in that side state and in the precharge, an output that is lighter than the others is slower than its table and one that is heavier is faster. With unequal loads, read each output's tables at the heaviest of the four loads.

dp_pe4di_1 is the footed multiple-output domino priority cell. Each output k has a dynamic node xk, precharged high by a 0.42 um pMOS on CLK. While CLK is 1, xk falls through MNDk (gate Dk) and the Z devices MNZk to MNZ1, whose gates are the lower dynamic nodes xk-1 to x0, and the 1.26 um footer. So xk falls only if Dk is 1 and every lower node is still high, and each D drives a single gate. EPk is a static NOR of xk and N, so the late kill N pulls EPk down through one 0.42 um nMOS. The keeper of xk is a 0.42 um pMOS gated by EPk and fed from the inner node of its own NOR, so it holds xk while N is 0 and lets go once N kills the outputs. An earlier version shared one N pMOS among all four NORs and keepers, and in a schematic run at tt a falling x0 then pulled x1 to x3 down by 16 % of VDD through the shared node. With its own node per output the dip is gone. The x0 path (a 0.63 um D0 over the footer) meets the unit, and the stacked devices of x1 to x3 are 0.63 um as well. They are not critical paths, because the cell evaluates while the lookahead and decision stages do, and the kill sets its timing. The cell needs every D set up before the evaluate edge: a late D0 lets x1 discharge before x0 has fallen.

dp_tspcdff_1 is a positive-edge TSPC register with a static output inverter, in three stages on the one clock. The first stage is a clocked inverter that makes x = !D while CLK is 0 (MPD and MPC, 0.69 um pMOS in series, over a 0.42 um MND). The second stage precharges y through a 0.42 um pMOS while CLK is 0, and at CLK rising y falls through MNX (gate x) and the clocked foot MNC2 when x is high. The third stage drives qb up through MPY (gate y, the 1.38 um unit pMOS) and down through three nMOS in series, MNC3 (CLK) next to qb, MNY (y) and MNCD (clkd), and leaves qb floating while CLK is 0. The output inverter (0.42 and 1.38 um) makes Q = !qb. clkd is CLK delayed by two minimum inverters inside the cell (MNI1 with MPI1, then MNI2 with MPI2), which drive nothing but the two MNCD gates.

The delayed clock is there because y and the third stage would otherwise open on the same edge. y can fall only once MNX and MNC2 overcome MPP, which conducts until CLK nears VDD less the pMOS threshold, while a stack on CLK alone conducts from the nMOS threshold on. Such a stack pulls qb down while y is still high whenever a 0 is kept, and a register on the same clock that captures a new value can move this register's D before its y has fallen, so that x falls, y stays high and the new value is taken. A slow clock edge stretches both races, and device mismatch decides them. With clkd in the stack, qb can fall only once CLK has crossed the first inverter's threshold and both inverters have switched, by when y has fallen, while CLK itself still cuts the stack as soon as it falls and MPP starts to precharge y. On the extracted netlist at tt, a kept 0 moves Q by at most 0.93 % of VDD, at a 10 ps CLK slew with Q on 0.5 fF (the largest of the eight cases of `tests/test_tspcdff_glitch.py`, CLK slews of 10 ps to 1.5 ns and Q on 0.5 or 5 fF, run with `pytest -s` at bab20d1), and under the kit's mismatch models the mismatch bench below finds no wrong capture at either corner for CLK slews up to 1.5 ns.

The critical path is CLK rising to Q, so the three devices of the third stage are 1.26 um each, which in series drive like the 0.42 um unit. They are drawn as two chains, A and B, of single 0.63 um fingers that share qb and whose inner nodes n3a, n4a and n3b, n4b are not joined, so that each gate pair can be reached in one n strip, and the schematic has the same two chains for LVS. The stack of y is twice the critical pair, 1.68 um per device in three 0.56 um fingers, so that y falls well before clkd opens the third stage. The first stage sets only the setup time and is sized as a non-critical network over the skew ratio. In each stack the device next to the stored node is the one that isolates it in its quiet phase (MPC next to x, MNX next to y, MNC3 next to qb), so no stack node shares charge with a floating node at a clock edge.

At tt the register's clock to Q at the middle entry of its tables is 262 ps rising and 209 ps falling, against 370 and 346 ps for dfxtp_1. Its CLK pin takes 9.24 fF against the 1.79 fF of dfxtp_1, and the cell takes 22 sites against 16. After a 1 is captured, y floats high through the high phase, and the delayed fall of qb couples it down through the gates of MPY and the two MNY, as the falling clock edge does once more through MPP. In the clock-slope runs on the extracted netlist at tt this dip reaches 11 to 12 % of VDD. The schematic lacks the wiring capacitance of y, and there it reaches 21 to 24 %, past the 20 % band of the clock-slope study below. y then still holds MNY on and MPY off.

After a 0 is captured, x floats high while CLK is 1. The falling y and n2 pull it down through the gate of MNX as CLK rises, to 62 % of VDD at tt in a schematic run of the retention bench, past the retention row's 20 % band. A 0.42 um pMOS keeper MPK from p1 to x, gated by y, holds x high through MPD. It lets go as soon as D rises, so x falls through MND as before and the keeper draws no standing current. The retention bench below gives the figures with it.

The register is dynamic, so it holds its state for the 1 us stops of the retention rows but not for ever. In a much longer stop the floating nodes drift to where their leakage balances. After a long clock-low stop with Q = 1, qb rises to 0.63 V at tt and the output inverter draws 0.5 uA, and after a long clock-high stop with D = 1 and Q = 0, y rises to 0.46 V and MPY and the third stage draw 18 nA (DC operating points of the extracted netlist). So the clock of these registers must not be gated off for long.

The devices of every cell come from its size table `cells/<family>/<cell>.sizes.toml` (see Sizing below). The layouts are drawn by `cells/msnor4f/layout.py` (both drives), `cells/msnand4/layout.py`, `cells/m2nand4/layout.py`, `cells/pe4di/layout.py` and `cells/tspcdff/layout.py` with the gdstk routines of `dense_pulse/draw.py`, on the hd template of `tech/template.toml`. The NOR4s put the precharge device and the keeper stack in the p row, each keeper device with its two fingers side by side so each input's poly is one U over its n gates. In dp_msnor4f_1 the footer pair sits under the precharge gate, so one poly column carries CLK to both, and in dp_msnor4f_2 the four footer fingers share one strip and the eight input fingers another. dp_msnand4_1 is one p strip (the CLKB pMOS, then the eight data fingers) over one n strip (the CLKB nMOS, the precharge device, then the stack), and CLK and each input are a straight poly column. dp_m2nand4_1 (21 sites) is one p strip ordered by input, so each input's fingers form one poly comb under the p diffusion, with the four precharge devices under the L0 block and each chain device under its input's fingers. Its ten p drains interleave the four outputs, so Y2 and Y3 are joined by two met1 straps over the p row, and two short met1 stubs take VGND contacts over an li1 track to the rail. dp_pe4di_1 (28 sites) pairs the NOR pull-ups of two outputs in each wide p strip, with the keeper and precharge devices in narrow strips beside them, and puts the NOR pull-downs straight under them, so that the x and N gates are straight poly columns. The domino stack fills the gaps between them in three n strips. Short met1 lines join N and CLK over the p row, and the stack nodes s1 and s2, the footer and x2 over the n row. Its width is set by the ten pins and the x drops that share the pin row, not by the devices. dp_tspcdff_1 (22 sites, 27.53 um2 against the 20.02 um2 of dfxtp_1) has four n strips: the first stage with the three MNC2 and three MNX fingers side by side, the third stage with chains A and B on either side of qb and the two MNCD fingers folded about VGND at its end, the two clock inverters, and MNO. The p row holds MPD, MPC and MPK in one strip, MPP with the first MPY, the second MPY, the inverters' pMOS over their nMOS, and MPO over MNO with its second finger past the drain. The pads of MNI2 and MNI1 both lie over their shared VGND contact, one on the pin row and one under MPI1, clear of the clkd and clkb contacts that rise at the strip's ends. met1 joins n2 and n4a low in the cell, carries qb from the third stage to the MNO pad at the height of the li1 track above the n contacts, joins CLK between the n stacks, MPP and the MNI1 pad, and joins the two p1 contacts at the top. Every met1 shape inside a cell is in the LEF's OBS. Every signal pin is an li1 bar at least 0.51 um wide on the horizontal met1 track at y = 1.19 um, so each pin holds a whole mcon on a vertical track at all 17 placement offsets. The cells have no taps, like the hd cells, and their rails, wells and implants follow hd's, so they abut hd cells in both flips.

| view | file | written by |
|---|---|---|
| size table and schematic | `cells/<family>/<cell>.sizes.toml`, `cells/<family>/<cell>.spice` | `python -m dense_pulse.sizing`, with the family's `cells/<family>/sizer.py` |
| layout | `build/gds/<cell>.gds` (not committed) | `cells/<family>/layout.py` |
| LEF | `cells/<family>/<cell>.lef`, merged in `lib/dense_pulse.lef` | `python -m dense_pulse.lef`, from the built GDS (`make lef-commit` copies them) |
| extracted netlist | `build/extracted/<cell>.spice` (not committed) | `signoff extract` (`make extract`) |
| Liberty | `lib/dense_pulse__tt_025C_1v80.lib`, `lib/dense_pulse__ss_100C_1v60.lib` | `python -m dense_pulse.characterise` and `python -m dense_pulse.liberty` (`make liberty`, `make views-commit` copies them) |
| Verilog | `cells/<family>/<cell>.v` | `python -m dense_pulse.verilog`, from the committed tt Liberty |

Every cell is marked `dont_use` in Liberty, so synthesis never maps logic onto a gate whose inputs must be monotonic. The clock pin of every clocked cell is `USE CLOCK` in LEF and `clock : true` in Liberty, as hd marks its own, so clock tree synthesis finds the register and gate clock pins. The size table of each cell lists its clock pins (`clocks`), and the LEF writer takes the use from there. The cells are placed by hand or by a generator.

### Sign-off status

`make test` ends in `SIGNOFF OPEN`. In the `signoff run` of the CI run at commit c4f2397 every check passed for the six cells except what `signoff/pending` lists: drc (KLayout and Magic), abutment, lvs, pex, lef, original, logic, liberty, rebuilt and faults, with all six planted faults caught, and arcs on 332 of its 333 items. The one left is the leakage of dp_tspcdff_1 in "CLK & D & !Q" at tt, which signoff reads at a plain operating point that the register does not reach within its retention time, so it stands in `signoff/pending` as a tool row and a hand calculation stands in (see Characterisation). The spec rows met are the ten keeper rows of the five clocked gates, the two race rows of dp_pe4di_1, the two retention rows of dp_tspcdff_1 and pin_access_cell (1 on-grid access point on every pin, at least 1 required). The routed block, the spec rows of the cells and block not built yet, and the planned cells, faults and cases stand in `signoff/pending` with their reasons. The stretch row pin_access_cell_two (2 points per pin) is missed, because the pins are 0.19 um tall and meet only one horizontal track. signoff's `arcs` check does not simulate a few kinds of entry of these cells (see Characterisation), and our own tests compare each kind with a second simulation. The lock check passes in the work tree, where the locked files lie beside the project, and is not applicable in a scratch clone without them.

## Setting up and testing

Two commands set up a fresh machine and test it:

```
make setup      # Python venv with the pinned packages of requirements.txt
make test       # rebuilds every cell and view, characterises, runs our tests, then `signoff run`
```

`make` alone builds the layouts, the LEF views, the extracted netlists, the Liberty files and the Verilog models into `build/`. It characterises every cell at both corners, which takes about 35 minutes on two cores, and `JOBS=N` sets the number of workers (the default is the number of cores). After a change to a cell, `make lef-commit` and `make views-commit` copy the rebuilt LEF, Liberty and Verilog views over the committed ones, and signoff's `rebuilt` check holds the two equal.

The project needs the machine's `signoff` command, which is the library's sign-off. Only its last line, `SIGNOFF PASS`, means the library is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which `make test` prints.

## Tools

The project needs these tools of the machine, and `.ci/run` installs the Debian packages that the build itself calls (make, patch, rsync):

| tool | used for |
|---|---|
| `signoff` | the library's sign-off (`signoff run signoff/dense_pulse.toml`); only its last line `SIGNOFF PASS` is signed off |
| ngspice | the unit pMOS run, the characteriser, the keeper bench and the second simulations of our tests |
| Icarus Verilog (`iverilog`, `vvp`) | the Verilog models' test |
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

Each cell has one size table, `cells/<family>/<cell>.sizes.toml`, which lists every device with its nets, total width, finger count and the rule that set it. The schematic writer and the layout generator both read this table by device name, so the schematic is never derived from the layout. The shared rules are in `dense_pulse/sizing.py`, and each family's own sizer, which applies them to its devices, is `cells/<family>/sizer.py`. `python -m dense_pulse.sizing` runs every family's sizer and writes the tables, the schematics `cells/<family>/<cell>.spice`, the log `cells/sizing.log` and the report `cells/sizing.md`. With `--check` it rebuilds them in memory and prints a diff if a committed file differs (`make sizing` runs this, and so do the tests).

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

## Characterisation

The characteriser (`python -m dense_pulse.characterise CELL ... --jobs N`) measures every cell on the netlist that `signoff extract` writes, at the two corners of the specification, tt (1.80 V, 25 C) and ss (1.60 V, 100 C). Each cell and corner gets one ngspice process, run in pipe mode with one thread in its own folder `build/char/<corner>/<cell>/`. It reads the models once, as the kit's section of the combined library written out as plain includes, which ngspice reads in under a second instead of 8 to 10 s. Every input has a PWL source whose levels and edge times are parameters and the output has a load capacitor whose value is a parameter, so each transient is set up with `alterparam` and `reset`, and the time step is at most 25 ps. The workers run cells and corners side by side, and each writes `build/char/<corner>/<cell>.json`. `python -m dense_pulse.liberty` then writes one library a corner into `build/lib/`.

The family file `cells/<family>/timing.toml` gives the function, the legal inputs, the idle level of each data input, the arcs with their sense and `when`, the constraint searches, the dynamic nodes that they watch, and three leakage states. From the function `dense_pulse/logic.py` lists every allowed input move, by the rules that signoff's logic check follows. The gate evaluates while CLK is 1, and a data input may then move only if no output returns to its precharged level. The kill N of dp_pe4di_1 is the one exception (`kills = ["N"]`): it may also rise during evaluation when that pulls outputs back to 0. A D of dp_pe4di_1 that rises after the evaluate edge is legal only while every other D is low, because a higher-index D would already have evaluated and could not be pulled back, and signoff's Liberty check asks for exactly these late-D arcs beside the kill arcs. On the NAND4 and the M2CMOS block a data input may not be at its evaluating level while CLK is 0, so the last such input returns together with CLK's falling edge, and that pair is the precharge arc. Each move is reached by the shortest walk from a precharge state, made with 50 ps edges spaced so that the output settles, and then the timed move is made with the table's slew. If the output has not settled within 2 % of its rail before the timed move or at the end of the run, the spacing doubles and the run is repeated, at most six times. A walk that starts with a data input away from its idle level, such as CLK rising into A = 1 on a NOR4, is run twice: once from that state's DC operating point, as after a long precharge, and once from the idle precharge state with the input raised by a 50 ps edge during the precharge, as in a running clock. Each figure of the entry (delay, slew, time to 90 % and energy) is the larger of the two. In the operating point with A = 1 the foot node of dp_msnor4f_2 stands at 1.38 V at tt (1.24 V at ss), charged through A's nMOS until its leakage balances. In the idle precharge state it floats near VGND, where a running clock's last evaluation leaves it, and A raised 0.62 ns before the clock edge lifts it only to 1.07 V (0.91 V at ss, 1.24 ns before), and the evaluate edge starts from that lower node (transients of the extracted netlist at commit f72c8d7). The operating point gives the longer delay and the running clock the slower edge: on dp_msnor4f_2 at the fifth CLK slew and the lightest load, CLK to Y fall with A = 1 takes 71.6 and 67.3 ps with 45.6 and 48.8 ps slews at tt, and 169.6 and 157.7 ps with 86.0 and 94.4 ps slews at ss (the characteriser's two starts, extracted netlist at commit f72c8d7).

The tables are 7 slews by 7 loads, taken from the delay tables of the kit counterpart at the same corner, so that our tables can be set beside the kit's. The constraint tables take the three slews of dfxtp_1's setup tables (0.01, 0.5 and 1.5 ns at tt, 0.01, 2.5 and 5 ns at ss). Thresholds are those of the hd Liberty (50 % for delay, 20 % and 80 % for slew) with a straight input ramp.

| entry | measurement |
|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition | the last crossing of each threshold after the timed edge starts. Where an arc has several side states (the NOR4's CLK arcs have 15, the NAND4's precharge arc has 4), all are run at three points on the table's diagonal. The state slowest at the middle point is swept, and so is any state that is slower than it at one of the three points by more than 1 % and 1 ps, and each entry is the slowest of those swept. A comment in the Liberty names those states. The data, clock and kill arcs of dp_m2nand4_1 and dp_pe4di_1 instead name their slowest side state in full in the `when` (every other input high), because two nearly equal states can have slews 7 % apart, and signoff, which takes the slew of the state it finds slowest, then disagreed with a table built from the other state |
| output internal_power | supply energy (VPWR and VPB) from the start of the timed edge to 2 ns after its end, less the standing current and less C_load VDD^2 of every output that the move takes high. An edge that cannot happen is a table of zeros. On the multiple-output cells one move takes several outputs at once (a falling L0 with L1 to L3 high lifts all four outputs of dp_m2nand4_1), so one transient serves all of their arcs, and each arc's entry is the energy of the whole move |
| non_seq_setup_rising | the least time from a data pin's 50 % point to CLK's rising 50 % point that keeps every output and every dynamic node that the final inputs leave at its precharged level within 10 % of VDD of that rail from then on, at the lightest load. It is found by eight halvings of a bracket that must fail at its bottom and pass at its top, and the passing end is written. By default each data pin moves to its idle level with the other pins idle, so the NOR4s' entries are fall constraints and the NAND4's and the M2CMOS block's rise constraints. dp_pe4di_1 lists its searches: each D falls with the other inputs low, and D0 to D2 also rise with every higher-index D already high, so that the rising D must win the race against them while x1 to x3 stay within 10 % of VDD. D3 has no rise constraint, because a late D3 only delays EP3. Where the pin stands away from its idle level before its edge (every fall constraint of the footed gates, and the rise constraints of the NAND4 and the M2CMOS block), each setup tried must hold from two starts: with the pin at that level in the DC operating point, and with the pin idle there and raised with the side pins, as in a running clock. The raised start is run first, and the other only where it holds. A comment in each timing group gives the other pins' levels |
| min_pulse_width | per CLK slew, the time from CLK's 50 % point until the output is within 10 % of its new rail in the slowest state, plus half the clock's ramp, and never less than the whole ramp. The high pulse is the evaluation (where the output evaluates from data, the data moves at the clock edge), the low pulse the precharge. It is read at the middle load of the delay tables |
| capacitance | the charge the pin's own source delivers over a move of that pin alone that leaves the outputs still, over VDD, at the smallest slew (rise and fall, and their mean). L0 of dp_m2nand4_1 moves Y0 whenever it moves, so its charge is read in such a move and its input internal_power is zero, since that energy is in the output arcs |
| input internal_power | the supply energy of that move, per slew |
| leakage_power | a DC operating point at gmin = 1e-15 in each of the family's three states, the power of every source. cell_leakage_power is their mean. A dynamic node has two operating points while CLK is 1 (x2 of dp_pe4di_1 at 0 V with EP2 high is one), so every dynamic node gets a `.nodeset` at its precharged level |

signoff's `arcs` check simulates delays, transitions, pin capacitance, leakage and energies again. It does not simulate non_seq setups. Its input sequences never reach the NAND4's precharge arc or the clock pulses of these cells, since it moves two pins at once only where neither may move alone, and it compares the energy of an output only for the rise and fall pair of one related pin, which the data arcs lack. `tests/test_second_simulation.py` therefore compares each of these with a deck of its own at tt on the extracted netlists, at one table entry:

| entry | second simulation | bound |
|---|---|---|
| non_seq_setup_rising of A, the largest entry | the data edge at the stated setup keeps Y within 10 %, and the same edge three search steps later, or at half or twice the setup, does not | both sides |
| min_pulse_width, high and low, at 10 ps | Y reaches its rail's 10 % band within the stated pulse and not within 70 % of it | both sides |
| the NAND4's precharge arc at the first entry | four copies, one for each last low input, the slowest taken | 5 % or 2 ps |
| fall_power of the NAND4's precharge and of A to Y of dp_msnor4f_1 | supply charge times VDD over the same 2 ns window | 20 % |

### The register

dp_tspcdff_1 is characterised by `dense_pulse/sequential.py` (its family file says `kind = "register"`), on the same kind of bench and with the same models, thresholds, step and table slews and loads, taken from dfxtp_1. Every run first captures a known value with 50 ps edges, lets Q settle, and waits 1 ns after the falling edge so that y has precharged through its 0.42 um pMOS, and only then makes the timed move. A run in which Q has not settled before the timed move or by its end is repeated with doubled settling times, as for the gates.

| entry | measurement |
|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition (`rising_edge`, `non_unate`) | D moves to the other value while CLK is low, and CLK rises at the table's slew into the table's load |
| output internal_power | supply energy of that move, less C_load VDD^2 when Q rises |
| setup_rising, hold_rising | per CLK slew and D slew of the constraint tables, at the lightest load, the least time at which Q still takes the captured value within 10 % of VDD, still holds it after CLK has been high for 1 us (the clock-high stop of the retention rows), and has a clock-to-Q delay at most 10 % longer than with D settled long before (the usual push-out criterion). It is found by eight halvings of a bracket that must fail at its bottom and pass at its top. A setup's D arrives from the other value, a hold's D leaves the captured value, so the rise constraint of hold_rising is the hold of a captured 0. The criterion is written in the comment at the head of the Liberty file |
| min_pulse_width | per CLK slew, the least high (or low) time between 50 % points after which Q ends within 10 % of VDD of the value captured, over both values, never less than the clock's ramp, at the middle load |
| capacitance and input internal_power | D moving with CLK low and with CLK high, CLK moving with Q equal to D at 0 and at 1, Q still, one internal_power group for each class |
| leakage_power | eight states of CLK, D and Q. A DC operating point at gmin = 1e-15 in which a source holds each storage node (x, y, qb) at its level in the state, with the power of every supply and input, and of each source that holds a node high, since the charge that node leaks comes back from VPWR at the next edge. The plain operating point is not the state, because the floating nodes settle there at the balance of their leakage, which a stopped register reaches only long after its retention time, and a transient reads its solver noise on those nodes as hundreds of pW |

The setup and hold runs keep CLK high for 1 us, because near the limit a captured 1 can be lost long after Q has risen. When D falls just before the edge, x is left part-way up, and y drains slowly through MNX and MNC2 until the keeper MPK, which the falling y turns on, pulls x up and the two flip. The later D falls, the lower x stays and the later Q is lost, so near the limit a hold found on a short run loses the value a few ns on. We bisected the hold of a captured 1 at tt and 10 ps slews with the characteriser's capture run ended 0.5, 5.5, 20, 100 and 1000 ns after the edge (12 halvings, extracted netlist at commit 2a7af2a), and found -102.8, -90.4, -83.3, -75.8 and -66.0 ps. That is about 11 ps for every tenfold wait at tt, and about 25 ps at ss. These long runs step by at most 1 ns, as the retention bench does. With a 25 ps ceiling instead, the four searches gave the same values to 0.001 ps at tt (0.01, 0.01) and (1.5, 1.5) ns and at ss (0.01, 0.01) and (5, 5) ns, and each run took about 17 times as long.

`tests/test_tspcdff_constraints.py` checks every entry of the four constraint tables at both corners with a deck of its own on the extracted netlist. The deck first captures the other value, then moves D at the Liberty value with the table's slews and keeps CLK high for 1 us. Q must be within 10 % of VDD of the captured value 5 ns after the last ramp and stay there to the end. A failing entry stays in the test's list of misses.

signoff's `arcs` check simulates the register's delays, slews, setups, holds and pulse widths at one grid point each, its pin capacitances, the energy of one class per pin at each corner, and leakage in the states that keep Q at a plain operating point. In the `signoff run` of the CI run at commit c4f2397 every one of these items passed but the leakage of "CLK & D & !Q" at tt, which `signoff/pending` holds as a tool row (see the hand calculation below).

The new cells add two kinds, which `tests/test_second_simulation_priority.py` compares the same way. signoff's sequences never raise N once an EP has risen, so the kill arc of dp_pe4di_1, which sets the encoder's period, is not simulated there, and the rising setups of dp_pe4di_1 watch the dynamic nodes:

| entry | second simulation | bound |
|---|---|---|
| cell_fall of N to EP0, middle entry | N rises 2 ns after EP0 has risen, every D high, the delay read with ngspice's `meas` | 5 % or 2 ps |
| rise constraint of D0, middle entry | with D1 to D3 up 0.3 ns before the timed edges, D0 at its setup keeps x1 to x3 within 10 % of VDD, 40 ps later they dip further, and 400 ps later x1 falls below half VDD | both sides |

signoff's `arcs` check starts the states of the clock arcs from the DC operating point, so it does not reach the running-clock start of the tables above. `tests/test_precharge_states.py` checks one entry of each kind at tt and ss, each with a deck of its own on the extracted netlist that starts in an evaluate phase with every data input idle, lets CLK fall and raises the input during the precharge:

| entry | second simulation | bound |
|---|---|---|
| fall constraint of D3 of dp_pe4di_1, CLK 1.5 ns (5 ns at ss), D 0.01 ns | D3 rises 0.3 ns before the first timed edge and falls at the stated setup; x0 to x3 stay within 10 % of VDD and EP0 to EP3 within 10 % of VGND from CLK's 50 % point until 2 ns after the last ramp, and with D3 falling 100 ps later they do not | both sides |
| fall_transition of CLK to Y of dp_msnor4f_2, fifth CLK slew, lightest load | A rises at the first of 0.3, 0.6, 1.2 and 2.4 ns before the clock edge starts at which Y is back within 2 % of VDD then (the later A rises, the slower the edge); the cell_fall of the table may not be shorter than the deck's by more than the same bound | 5 % or 2 ps |

In the run of that test at commit f72c8d7, x0 to x3 stayed at or above 93.7 % of VDD at tt and 93.9 % at ss, and fell to 77.5 % and 86.2 % with D3 100 ps later. The transition was 48.9 ps against the table's 48.8 ps at tt, and 92.8 ps against 94.4 ps at ss, with A raised 0.6 and 1.2 ns before the edge.

dp_m2nand4_1 also has the precharge arc of an unfooted gate, and both new cells have clock pulses, which signoff does not simulate either. These are of the kinds in the first table, which is run on dp_msnand4_1 and dp_msnor4f_1 and not again on the new cells.

The register's leakage in "CLK & D & !Q" (0 captured, then D raised while CLK is high) is not shown by signoff's plain operating point, which signoff compares with the Liberty. There y, which floats low in the state, drifts to the balance of its leakage at 0.46 V, and MPY and the third stage then conduct 18 nA (28.8 nW against the Liberty's 16.5 pW), while within the retention time y stays below VGND, where D's move couples it. `tests/test_second_simulation_register.py` stands in with a hand calculation at tt. A table in the test gives the level of every net and the bias of every device of the schematic in the state. Each device with a voltage across it is simulated alone from the size table's finger widths at gmin = 1e-15, and VDD times the current it draws through its terminals at VDD (qb held high counts as one) is summed. Three stack nodes float between off devices, p1 between MPD and MPC with MPK, and n3a and n3b each between its MNC3 and its MNY, over an MNCD that clkd holds on. Each is swept in 5 mV steps and fixed where the currents of its devices cancel (p1 at 0.41 V, n3a and n3b at 1.50 V). Most of the leakage is GIDL of the off hvt pMOS, drawn from the n-well wherever the gate is a whole VDD above a diffusion, so MPC leaks about as much as MPD would with VDD across it, although only 0.41 V lies between p1 and x. The same method is shown on "CLK & !D & !Q", which signoff does compare. The hand sums were run by `pytest tests/test_second_simulation_register.py` at 05423f7, the Liberty values come from the characterisation committed at 7bc09ac, and the test also runs the characteriser's leakage bench on the extracted netlist:

| state | leaking devices (pW) | hand sum | Liberty | characteriser | hand over Liberty |
|---|---|---|---|---|---|
| CLK & D & !Q | MPO 5.24, MPP 4.07, MPI1 4.07, MPC 2.71, MNC3A with MNYA 0.21, MNC3B with MNYB 0.21, MPD 0.11, MNI2 0.08, MPK 0.04 | 16.73 pW | 16.46 pW | 16.46 pW | 1.02 |
| CLK & !D & !Q | MPO 5.24, MPP 4.07, MPI1 4.07, MNC3A with MNYA 0.21, MNC3B with MNYB 0.21, MNI2 0.08, MND 0.08 | 13.95 pW | 13.74 pW | 13.74 pW | 1.02 |

Both states agree within the factor of 1.35 that signoff allows for leakage, and the test keeps a state that misses it as a listed miss. The decks leave out the diffusion junctions, because the schematic gives no ad and as, which is at most about 1 fA a diffusion.

In the constraint search the other data pins of the side state start idle and reach their levels with 50 ps edges 0.3 ns before the first timed edge, as the encoder's inputs arrive early in precharge. A first version started them at their levels in the DC operating point, which charges the stack nodes of dp_pe4di_1 through the D devices to the rail, where a real precharge leaves them near VDD less a threshold. That hid the charge they share, and the D0 setup it found let x1 dip 14 % in the second simulation instead of 10 %. The same holds for the constrained pin of a fall search, which is why its search runs both starts. For D3 of dp_pe4di_1 at tt with a 1.5 ns CLK slew and a 0.01 ns D slew, x3 stays within 10 % of VDD at a setup of -67.4 ps when D3 is high in the operating point, but dips to 79.4 % of VDD at that setup when D3 is raised in the precharge, and stays within 10 % only from about +10 ps on. The Liberty gives +22.0 ps, the search's passing end (the characteriser's glitch runs and the deck of `tests/test_precharge_states.py` on the extracted netlist at commit f72c8d7).

Every input of dp_pe4di_1 carries one internal_power group for each class of state in which it moves with the outputs still (`[pin_power]` in the family file). CLK moving behind a kill (N = 1) discharges and precharges a dynamic node, some 20 to 32 fJ at tt, and without any D set it costs under 1 fJ, so one figure for both would be wrong by a factor of 30 whichever state it came from. Within a class the states still differ (how many higher nodes race), so the state of median energy over at most eight of them stands for the class.

The Verilog writer takes each output's function and one delay per arc from the committed tt Liberty, the entry at the middle slew and load, and one `$setup` per data pin from the middle of its setup table. For the register it writes the state of the ff group as a `reg` that takes D at CLK rising, the clock-to-Q path `(posedge CLK => (Q +: D))`, one `$setuphold` per D edge (since `$setup` and `$hold` take no negative limit) and one `$width` per clock phase, each from the middle of its table. Icarus applies the path delays when it is run with `-gspecify` and then warns that it does not support the timing checks. Without that flag it leaves the specify block out, as in our tests and in signoff's logic check.

## Keeper bench

`benches/keeper.py` measures how well a clocked gate holds its output while no input evaluates. signoff runs it once per corner as the command of the `keeper_<cell>` benches, for example `python -m benches.keeper dp_msnand4_1 --held low --inputs A B C D`. The bench writes its own ngspice deck around the netlist that signoff hands it, with every output of the size table on 10 fF. CLK rises after 10 ns of precharge and stays high for 1 us. 10 ns after the rising edge every data input moves a quarter of VDD towards its evaluating level (to 0.25 VDD on the footed NOR4, to 0.75 VDD on the NAND4) for 500 ns, and all edges take 100 ps. The transient steps at most 1 ns, and the bench refuses a waveform with a wider step inside the evaluate phase.

The level of a node held high is V/VDD, and that of a node held low is (VDD - V)/VDD. Anything past the held rail counts as 100 %, so clock feedthrough never lowers the figure. The bench prints three figures, each the least over the outputs:

| figure | meaning |
|---|---|
| held_min_pct | lowest level during the evaluate phase (spec rows keeper_min_*, at least 80 %) |
| held_end_pct | level at the end of the evaluate phase (spec rows keeper_end_*, at least 95 %) |
| held_noise_pct | level at the end of the noise hold, where the node has settled against the inputs |

On the three MS-CMOS gates the lowest level comes from coupling when the inputs return, at 520.2 ns, and not from the steady pull of the inputs. In the footed NOR4 at tt one 0.63 um input at 0.45 V conducts about 12 nA, while the keeper stack, whose gates also sit at 0.45 V, sources about 7 uA at a droop of 0.18 V. So Y settles about 1 mV below VDD, and a DC operating point with CLK = 1 and the inputs at their noise level gives the same held_noise_pct within 1 % of the droop (`tests/test_keeper.py` runs this comparison for dp_msnor4f_1 and dp_msnand4_1).

The figures of `signoff run` at commit f0711ad, on the extracted netlists:

| cell | tt held_min_pct / held_end_pct | ss held_min_pct / held_end_pct |
|---|---|---|
| dp_msnor4f_1 | 94.90 / 100.00 | 94.89 / 100.00 |
| dp_msnor4f_2 | 94.37 / 100.00 | 94.35 / 100.00 |
| dp_msnand4_1 | 97.21 / 100.00 | 96.86 / 100.00 |

The fault `tests/faults/keeper_removed_dp_msnor4f_1.patch` takes the four keeper pMOS (eight fingers) out of the size table, the schematic and the layout of dp_msnor4f_1. Y then drains through the inputs, and in the same run the bench gave 35.1 % at tt and 29.1 % at ss for both figures, so both keeper rows fail and signoff's `faults` check passes.

The keeper of dp_pe4di_1 holds its dynamic nodes, not its outputs, which are static NORs. Its bench reads the inner nets x0 to x3 of the extracted netlist (`--nodes x0 x1 x2 x3`) and nudges D0 to D3 and N a quarter of VDD up. dp_m2nand4_1 is read on its four outputs, which its nMOS chain holds low, with L0 to L3 nudged down.

| cell | held nodes | tt held_min_pct / held_end_pct | ss held_min_pct / held_end_pct |
|---|---|---|---|
| dp_m2nand4_1 | Y0 to Y3 | 97.64 / 100.00 | 97.39 / 100.00 |
| dp_pe4di_1 | x0 to x3 | 97.71 / 100.00 | 97.29 / 100.00 |

These figures come from the same `signoff run` at commit 8a27f98 as the race figures below.

## Race bench

`benches/race.py` runs the priority race of dp_pe4di_1 that the spec rows race_x_dp_pe4di_1 and race_ep_dp_pe4di_1 limit. signoff runs it once per corner. The bench reads the corner's committed Liberty and takes the rise constraint of each D's non_seq_setup_rising at the middle entry of its table, together with that entry's slews. CLK rises at 4 ns and stays high for 3 ns, N stays low, and every EP drives the lightest load of the delay tables. D0, D1 and D2 rise at their setup before the clock's 50 % point, and D3, which has no rise constraint, rises early (at 0.5 ns), so x3 races from the clock edge on. The transient steps at most 5 ps.

| figure | meaning |
|---|---|
| x_min_pct | lowest level of x1 to x3, in % of VDD, from CLK's rising 50 % point until x0 has fallen below 10 % of VDD, where its Z device is off |
| ep_peak_pct | highest level of EP1 to EP3, in % of VDD, while CLK is high |

The bench fails when x0 never falls below 10 % or EP0 never reaches 90 % of VDD, since then the cell did not evaluate. `tests/test_race_patterns.py` runs the same bench over all 11 patterns with two or more ones at tt and ss, with the winning D (the lowest index set) at its setup and the others both at their setups and early, against the same limits. `tests/test_second_simulation_priority.py` checks the bench's figures at tt against a deck of its own that reads them with ngspice's `meas`, and checks the rising setup of D0 there.

The figures of `signoff run` at commit 8a27f98, on the extracted netlist, and of the pattern runs of `tests/test_race_patterns.py` at the same commit:

| corner | rise setups of D0, D1, D2 (middle entry) | x_min_pct | ep_peak_pct | worst over the 22 pattern runs |
|---|---|---|---|---|
| tt | 303.6, 280.5, 292.1 ps at 0.5 ns slews | 97.57 (x1) | 0.09 (EP1) | x_min_pct 88.56 (x2, pattern D1 D2 at setup), ep_peak_pct 0.18 |
| ss | 1554.2, 1478.9, 1516.5 ps at 2.5 ns slews | 96.65 (x1) | 0.06 (EP1) | x_min_pct 92.78 (x2, the same pattern), ep_peak_pct 0.08 |

The dip stays far from the 80 % limit because the rising setup itself is found with x1 to x3 held within 10 % of VDD, so a D that meets its Liberty setup leaves little race. The deepest dip over the patterns comes when D1 and D2 arrive together at their setups, where x2 races against x1 through the two-device stack of MNZ2 and MNZ1. No pattern misses the limits at tt or ss, so the list of misses in the test is empty. The fast hot corner has no Liberty yet and stays in `signoff/pending`. The plan's review put the dip past 20 % there for its own schematic sizing, while our schematic run of the drawn sizing, with every D set up early, gave 6 % at ff.

## Retention bench

`benches/retention.py` checks that dp_tspcdff_1 holds its state while the clock is stopped. signoff runs it once per corner as the command of the `retention_dp_tspcdff_1` bench. The bench writes its own ngspice deck around the netlist that signoff hands it, with Q on 10 fF.

The register keeps its state on three storage nodes, x, y and qb. While CLK is 1, x floats when D is 0 and y is high (with y low, the keeper MPK holds x high through MPD), y floats once nothing pulls it down (high when x was low at the edge, low when D rises after the edge), and qb is driven through MPY or the third stage. While CLK is 0, x and y are driven and qb floats. The stack nodes p1, n2, n3a, n3b, n4a and n4b float at times as well, but the bench leaves them out. Each sits between two devices in series and holds no state of its own, only the level the last conducting device left (n2 rests near VDD - Vt after y precharges through MNX, for example), so a level towards a rail means nothing there. Any charge they share with x, y or qb shows up on that node.

One transient runs eight cases one after the other: each captured value (0 and 1), with each stopped phase (CLK high and CLK low), with D either held at the captured value or moved to the other value 2 ns after the stop begins, as data may move freely after the hold time. In each case D takes its value and CLK rises 5 ns later to capture it. In a CLK-high stop this rising edge begins the stop, and in a CLK-low stop the falling edge 5 ns later begins it. The stop lasts 1 us, from the start of the edge that begins it to the start of the edge that ends it, and every edge takes 100 ps.

The transient steps at most 1 ns, and ngspice shortens its steps at every corner of the stimulus, so the edges are resolved finely. The bench refuses a waveform with a wider step inside a measuring window. The deck sets gmin to 1e-15 S, as the characteriser does for leakage, because ngspice's default of 1e-12 S leaks about 1.8 pA, as much as the leakage we measure. It integrates with gear at reltol 1e-5. At the default reltol of 1e-3 the levels that the clock edges couple onto the floating nodes came out up to 6 % of VDD off in trial runs at tt, and the droop over the stop up to 20 times too small, while a run at 1e-6 agreed with 1e-5 within 3 %.

| figure | meaning |
|---|---|
| q_errors | the number of cases in which Q leaves its captured rail by more than 10 % of VDD at any time during the stop (spec row retention_q_dp_tspcdff_1, at most 0) |
| node_min_pct | lowest level of x, y and qb over the eight cases, in % of VDD towards the rail the node held at the start of its window (spec row retention_node_dp_tspcdff_1, at least 80 %) |

Q is read from the edge that begins the stop until the stop ends. In a CLK-high stop that edge is also the capturing one, so Q is read from 1.5 ns after it, once it has switched. The storage nodes are read from 10 ns after the edge that begins the stop, once D's move has passed through the first stage, until the stop ends. A node held at 1 has the level 100 V/VDD and a node held at 0 the level 100 (1 - V/VDD). The level is not clipped, so a node coupled past its rail reads above 100 %. With `--levels` the bench also prints the level of every node in every case.

The figures of `signoff sim signoff/dense_pulse.toml retention_dp_tspcdff_1 --corner tt` (and `--corner ss`) at commit 05423f7, on the extracted netlist:

| corner | q_errors | node_min_pct | set by |
|---|---|---|---|
| tt | 0 | 99.994 | y, captured 1, CLK low, D moved |
| ss | 0 | 99.987 | y, captured 1, CLK low, D moved |

Both rows are met at both corners with a wide margin. The least level is what the falling clock edge leaves on y, 0.1 mV (tt) and 0.2 mV (ss) short of VDD at the start of the window, and y recovers from it during the stop.

The keeper MPK (p1 to x, gate y) was added after the schematic run of the same bench at commit f1cef61 (`--schematic`), where x fell to 61.80 % of VDD at tt and 65.33 % at ss after capturing 0 with CLK high and D held. x floated there, and the rising clock edge drew its charge into the channel of MNX as y and n2 discharged. Now y is low in that state, so MPK and MPD (D = 0) hold x, which reads 100.00 % in that case at both corners.

Elsewhere the clock edges and D's move couple the floating nodes past their rails (qb to 106 to 114 % of VDD, y to 112 to 113 %, x below VGND to 103 to 104 %), and leakage over the stop brings them back towards the rail. The largest moves towards the rail over the 990 ns window, from `--levels` on the bench with the header and netlist that signoff wrote in the same runs, are these (a negative move is away from the rail):

| node | case | tt | ss |
|---|---|---|---|
| y | captured 0, CLK high, D moved | 16.96 mV | 57.56 mV |
| qb | captured 1, CLK low, D moved | 7.48 mV | 49.37 mV |
| qb | captured 1, CLK low, D held | 7.37 mV | 49.20 mV |
| y | captured 1, CLK high, D moved | 0.64 mV | 26.61 mV |
| y | captured 1, CLK high, D held | 0.63 mV | 23.56 mV |
| qb | captured 0, CLK low, D moved | 0.04 mV | 6.13 mV |
| x | captured 1, CLK high, D moved | 2.90 mV | -2.31 mV |

The largest move is that of y after D's move has coupled it about 0.23 V below VGND with CLK high. With its gate x at 0 and y as its source, MNX then conducts from n2 below threshold, and the current falls by e for every 29 mV (tt) to 36 mV (ss) that y recovers. Next comes qb after a 1 is captured and the clock has stopped low: the falling edges of CLK and clkd couple it 0.22 V below VGND through the gates of the third stage.

`tests/test_retention.py` checks this droop by hand on the extracted netlist at both corners. It runs the bench on `build/extracted/dp_tspcdff_1.spice` itself, checks that this case is still the largest move, and fails with a message when the extracted netlist is missing. The total capacitance of y is measured on the extracted netlist, with a voltage source on the inner node (`Vhold xdut.y 0 ...`) and the inputs as in the stop (CLK and D at VDD). The source ramps y 20 mV towards VGND in 20 ns, and its charging current, less the cell's own DC current halfway along, over the slope gives C. The wiring part, printed beside it, is the sum of the extracted capacitors with one end on y. The extraction keeps the schematic's net names and splits no net into pieces, and the rest of C comes from the devices on y (the gates of MPY, MNYA, MNYB and MPK and the diffusions of MNX and MPP). The leakage is the current into the same source at DC operating points, with y at the level the bench saw at the window's start and 20 mV further towards VGND. These two currents give the e-fold voltage Vs, and C dV/dt = I0 exp(-V/Vs) gives a droop of Vs ln(1 + I0 t / C Vs) over the window, which must agree with the bench's droop within 30 %. The plain I0 t / C is printed as well. It comes out 12 % high at tt and 2.3 times the droop at ss, because the current falls by half or more over the window. Since the droop grows only with the logarithm of I0 t / C, a factor of 2 in C or I moves the estimate by 44 to 66 % at tt but only by 33 to 38 % at ss, so the 30 % bound catches it there with little to spare.

The figures of `.venv/bin/python -m pytest -s tests/test_retention.py -k droop_matches` at commit 05423f7:

| corner | y at the window's start | C wiring | C total | I at the start | I 20 mV on | Vs | I0 t / C | Vs ln(1 + I0 t / C Vs) | bench |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.2342 V | 1.90 fF | 6.73 fF | 129 pA | 65.3 pA | 29.2 mV | 19.1 mV | 14.67 mV | 16.96 mV |
| ss | -0.2114 V | 1.90 fF | 6.90 fF | 917 pA | 530 pA | 36.5 mV | 132 mV | 55.74 mV | 57.56 mV |

## Mismatch bench

`benches/mismatch.py` checks that dp_tspcdff_1 captures right and keeps a stored 0 clean under the kit's device mismatch. It runs the extracted netlist (or the schematic) with the kit's mismatch sections `tt_mm` and `ss_mm` of the combined library, in which every device instance draws its own sample. Each sample is one ngspice process with a fixed seed (`.option seed=k+1` for sample k, which makes a run repeatable where `set rndseed` does not), one thread, and its own run folder under `build/mismatch/`. A pool of `JOBS` workers (by default one for each core the process may run on) runs the samples of a case.

| case | circuit | stimulus |
|---|---|---|
| held | register A with D = 0 drives D of register B, whose Q drives the kit's sky130_fd_sc_hd__inv_1, and register C with D = 0 drives 0.5 fF, all on one CLK | two clock edges of 60 ps set all three to 0, then one rising edge at the slew under test, its falling edge and a low phase |
| toggle | A and B as above | D of A toggles in the middle of every low phase, so after two setting edges four slow edges give B both a 0 to 1 and a 1 to 0 capture while A changes at the same edge |

CLK is a straight ramp whose 20-80 % time is the slew under test, and every phase lasts its edge plus 2 ns. Supplies are ideal. A capture is right when Q is within 10 % of VDD of the expected value at the end of the high phase after the edge and at the end of the low phase after it, where A takes D, B takes what A held before the edge and C keeps 0. A kept 0 (A and C in `held`) must keep Q within 10 % of VDD from the slow rising edge to the end of the run. A case passes only when no sample captures wrong and no kept 0 leaves that band. The transient is trapezoidal with a 20 ps ceiling, reltol 1e-3 and chgtol 1e-16, because the default chgtol is more charge than these nodes hold and let the step control pass over a glitch, and the bench refuses a waveform with a wider step. `python -m benches.mismatch NETLIST CORNER CASE SLEW --samples N --each` prints the figures of one case.

`tests/test_tspcdff_mismatch.py` runs `held` at CLK slews of 0.3, 0.5 and 1.5 ns with 40 samples and `toggle` at 1.5 ns with 20, at tt and ss, on `build/extracted/dp_tspcdff_1.spice`. 1.5 ns is the CLK max_transition of both Liberty files. A case that fails stays in the test's list of misses, which is empty. The figures of `JOBS=4 pytest -s tests/test_tspcdff_mismatch.py` at commit 05423f7:

| corner | case | CLK slew | samples | wrong captures | kept 0 past 10 % of VDD | highest kept 0 |
|---|---|---|---|---|---|---|
| tt | held | 0.3 ns | 40 | 0 | 0 | 0.21 % |
| tt | held | 0.5 ns | 40 | 0 | 0 | 0.17 % |
| tt | held | 1.5 ns | 40 | 0 | 0 | 0.11 % |
| ss | held | 0.3 ns | 40 | 0 | 0 | 0.25 % |
| ss | held | 0.5 ns | 40 | 0 | 0 | 0.21 % |
| ss | held | 1.5 ns | 40 | 0 | 0 | 0.14 % |
| tt | toggle | 1.5 ns | 20 | 0 | | |
| ss | toggle | 1.5 ns | 20 | 0 | | |

The same test compares the bench's peaks and phase-end levels of one sample with ngspice's own `meas max` and `meas find` in a copy of the deck (within 0.2 % of VDD, equal to 0.001 % in that run), and with a run at reltol 1e-5 and a 2 ps ceiling (within 0.5 %, 0.001 % apart in that run). It also checks that two registers in one deck draw their own devices: with CLK and D at half VDD their supply currents differ by 70 %. In the clock-high, D-low state their leakage agrees within 0.02 %, because the GIDL of the off hvt pMOS, which the mismatch models do not move, sets it, so that state stands as a listed miss of this check. `tests/test_mismatch.py` checks the judging on synthetic waveforms of `tests/cases/mismatch_waves.py`: a Q just inside and just past the band for a capture and a kept 0, the worst peak and its sample in both orders, and a missing, short or garbled waveform or a missing netlist, which must fail.

## Clock slope of the register

dp_tspcdff_1 is a true single-phase clock register. In each of its three stages a clocked pMOS and a clocked nMOS both conduct while CLK lies between the nMOS threshold and VDD less the pMOS threshold, and a slow edge stretches that overlap until a stage races through. signoff's `arcs` check simulates the cell at every clock slew of its Liberty tables, so the CLK pin's max_transition must be a slew at which the cell still works, and the characterisation grid must stay inside it. `benches/clock_slope.py` finds the slowest such slew for one netlist and one corner, and `--report` writes `cells/tspcdff/clock_slope.md` from every saved result, with the command and commit of each run:

```
.venv/bin/python -m benches.clock_slope cells/tspcdff/dp_tspcdff_1.spice tt
.venv/bin/python -m benches.clock_slope --report
```

Both CLK edges take the slew under test (20-80 %, a straight ramp), and each phase is the whole edge plus 5 ns at the rail, so every node settles. D makes the captures 0, 1, 0, 1, 1, 0, 0, which contain every change of the stored value, with 50 ps edges. Q drives the lightest load of dfxtp_1's delay tables (0.5 fF at both corners). The models are the kit's section written out as plain includes, as in the characteriser, and the transient steps at most a fiftieth of the clock edge and never more than 20 ps. D moves at one of four times:

| variant | D moves |
|---|---|
| mid_low | 2.5 ns after the falling edge ends |
| mid_high | 2.5 ns after the rising edge ends, so the new D stands across the falling edge |
| after_fall | its edge starts as the falling CLK passes 10 % of VDD |
| before_rise | its edge ends as the rising CLK passes 10 % of VDD |

A slew passes when every node below stays within its band of the expected rail over its window. For a capture of value v at rising edge k:

| node | expected | window | band |
|---|---|---|---|
| Q | v | start of falling edge k to start of rising edge k + 1 | 10 % of VDD |
| qb | !v | the same (qb floats while CLK is 0) | 20 % |
| x, when v = 1 | 0 | 50 % point of rising edge k to start of falling edge k | 20 % |
| x, when v = 0 | 1 | middle of high phase k until falling edge k starts or D next moves | 20 % |
| y, when v = 1 | 1 | start of rising edge k to end of falling edge k | 20 % |
| y, when v = 0 | 0 | middle of high phase k to start of falling edge k | 20 % |

So Q has the captured value at the end of every high and low phase and never strays between captures. x is not judged early in the high phase after a 0 capture, because y falling under it pulls it down through the gate-drain capacitance of MNX (by up to 38 % of VDD at 0.05 ns on the schematic, less on slower edges), and the keeper MPK pulls it back within the phase. A late x shows in y and Q anyway. While a rising edge keeps the stored value, Q and qb are measured, and `--glitch` judges Q there by its 10 % band as well (see the glitch below).

The search runs 0.05 and 20 ns and then bisects on a log scale in 8 steps, so the last pass and the first fail lie 2.4 % apart. A search whose top passes reports that no limit was found below 20 ns, and one whose bottom fails reports that and gives no limit. `--fastest` sets another bottom. The recommendation takes the least limit over the variants, less 20 % and rounded down, and caps it at the last CLK slew of the kit's dfxtp_1 tables at the corner (1.5 ns at tt, 5 ns at ss, which are also the last slews of our own tables).

The figures below come from the runs that the report Clock slope of dp_tspcdff_1 lists, each netlist and corner in one process: the commands above at tt and ss on the schematic and on the extracted netlist (the layout committed at 7bc09ac, built with `cells/tspcdff/layout.py` and `signoff extract`), `--variants before_rise` from a later bottom, and `--variants mid_low --glitch`. The report gives the commit of each run, 36a6cf5 or 7bc09ac, between which the bench and the circuit did not change. The schematic has the keeper MPK, the second stage at twice the critical pair and the third stage on CLK and clkd, and the extracted netlist is drawn from it. Each entry is the last passing and the first failing slew.

| netlist, corner | mid_low | mid_high | after_fall | before_rise | mid_low, glitch judged | recommended max_transition |
|---|---|---|---|---|---|---|
| extracted, tt (1.80 V, 25 C) | none below 20 ns | 5.92 / 6.06 ns | none below 20 ns | fails at 0.05 ns, none below 20 ns from 0.3 ns | none below 20 ns | 1.5 ns |
| extracted, ss (1.60 V, 100 C) | none below 20 ns | 11.67 / 11.95 ns | none below 20 ns | fails at 0.05 ns, none below 20 ns from 1 ns | none below 20 ns | 5 ns |
| schematic, tt | fails at 0.05 ns | fails at 0.05 ns | fails at 0.05 ns | fails at 0.05 ns | not run | none |
| schematic, ss | 0.27 / 0.28 ns | fails at 0.05 ns | fails at 0.05 ns | fails at 0.05 ns | not run | none |

mid_high binds on the extracted netlist at both corners. After a 1 capture D falls in the high phase, which leaves x floating low and y floating high. On the falling edge MPC opens as CLK passes about 1 V at tt, x rises through MPD and MPC, and y is discharged through MNX and MNC2 until CLK falls below the nMOS threshold, while MPP pulls it back up. On the extracted netlist at tt y leaves its 20 % band at 6.06 ns, which sets the limit.

The schematic fails the 20 % band of y at the bottom of every search but mid_low at ss, which holds to 0.27 ns. After a 1 is captured, y floats high through the high phase, and the delayed fall of qb and then the falling clock edge couple it down, by 21 to 24 % of VDD on the schematic against 11 to 12 % on the extracted netlist, whose wiring adds to the capacitance of y (see Design). The schematic therefore gives no limit, and the recommendation rests on the extracted netlist, which the Liberty describes. before_rise fails at its bottom on the setup, not on the slope. At 0.05 ns its D edge ends only 33 ps before CLK's 50 % point, too late for x to rise through the two stacked pMOS, so the 1 to 0 capture is missed. From a bottom where the setup is met it passes up to 20 ns.

Every limit of the extracted netlist lies far above the 150 ps that signoff allows the block's clock tree at the registers, and above the kit's last slews, so the recommendation is the kit's last slew, 1.5 ns at tt and 5 ns at ss. The Liberty states 1.5 ns as the max_transition of CLK at both corners, the value that dfxtp_1 states on its own CLK pin, which lies inside the found limits at both. The grids of both corners, whose ss tables run to 5 ns, lie inside the found limits too.

A rising edge that keeps a stored 0 cannot pull qb down before y has fallen, because the third stage waits for clkd. The report lists, for every run of the mid_low and mid_high searches, the largest move of Q and qb while a capture keeps either value. On the extracted netlist qb moves by at most 10.7 % of VDD at tt and 8.7 % at ss, and Q by at most 0.7 % and 0.5 %, all at 0.05 ns, so the searches that judge Q's glitch by its 10 % band find no limit below 20 ns at either corner. These largest moves come where a 1 is kept, not a 0: the mid_low searches run again at bab20d1 (`python -m benches.clock_slope build/extracted/dp_tspcdff_1.spice tt --variants mid_low`, and the same at ss) give the same figures at 0.05 ns and place each in the high phase of the fifth capture, which keeps a 1. The move of Q when a 0 is kept is given in Design.

`tests/test_second_simulation_slope.py` checks the binding limit with a plain ngspice deck of its own on the extracted netlist at tt: CLK rises and captures a 1, D falls in the high phase, and CLK falls at the slew under test while the deck reads the lowest level of y. At commit 05423f7 it gave 88.4 % of VDD at 4.74 ns (0.8 times the last pass) and 65.8 % at 7.57 ns (1.25 times the first fail), and the test asks for at least and under 80 % there. At the last pass and first fail themselves the deck gave 81.7 % and 80.6 %, so near the limit the two differ by about 1 % of VDD.

`tests/test_clock_slope.py` checks the judging on synthetic waveforms built by `tests/cases/clock_slope_waves.py`: a dip just inside and just past each band, the node furthest past its band in either order, a glitch that is measured and not judged, and a missing, short, garbled or too coarse waveform, which must fail. It checks that a search whose top passes or whose bottom fails gives no limit, that a judged glitch fails just past Q's band, and it runs the mid_high variant at tt at 1.5 ns on both netlists (about 3 s each). The extracted netlist must pass. The schematic fails the band of y there (23.9 % of VDD), and the test keeps it as a listed miss.

## CI budget

CI must end within 60 minutes on a 2-core machine, and we plan for 50. The whole of `.ci/run` took 49 min 59 s (2995 s after its apt step) on 2026-12-21 in a fresh clone of main at commit c4f2397, on two cores of the session machine (`taskset -c 0,1`), with an empty HOME, and exited 0. The table gives its steps. The characterisation jobs and pytest times come from that run's log, the other steps from the times at which the run wrote its files, and the per-check times from signoff's `report.json`. `signoff run` runs its checks in parallel, so those add up to more than its wall time.

| step | command | 2 cores |
|---|---|---|
| apt, Python set-up, template and sizing checks, layout, LEF, extraction | `apt-get install make patch rsync python3-venv` (already installed), `make setup`, `make template sizing layout lef extract` | 65 s |
| characterisation | `make characterise`, twelve cell-corner jobs on 2 workers, the longest first | 35.1 min |
| of which dp_pe4di_1 | tt, ss (3006 and 3007 transients) | 905 s, 1127 s |
| of which dp_tspcdff_1 | tt, ss (572 and 578 transients) | 283 s, 298 s |
| of which dp_m2nand4_1 | tt, ss (887 and 874 transients) | 200 s, 242 s |
| of which dp_msnor4f_2 | tt, ss (1346 and 1325 transients) | 198 s, 261 s |
| of which dp_msnor4f_1 | tt, ss (1355 and 1335 transients) | 178 s, 192 s |
| of which dp_msnand4_1 | tt, ss (939 and 929 transients) | 120 s, 138 s |
| our tests | `make pytest` (827 tests) | 694 s |
| of which the mismatch cases | `tests/test_tspcdff_mismatch.py` alone with `JOBS=2` | about 300 s |
| of which the register's constraints | `tests/test_tspcdff_constraints.py`, 72 decks of 1 us | about 150 s |
| `signoff run`, wall | | 127 s |
| of which arcs, spec, logic, faults, abutment | | 92, 69, 71, 36, 33 s |
| of which drc, lvs, pex, lef, liberty, original, rebuilt | | 17, 9, 9, 6, 5, 5, 3 s |
| total | | 50.0 minutes |

The twelve jobs add up to 4141 s. dp_pe4di_1 takes 49 % of it, and the register 581 s. The second start of each state with a data input raised in precharge adds about 1000 transients at each corner of dp_pe4di_1, mostly in its clock and kill arcs, where it moved no entry by as much as 1 %, and about 440 to each NOR4. The register's setup and hold searches, 36 bisections at each corner, are about four fifths of its transients. A clock-to-Q run is short, because it only captures one value and then times one move, while a setup or hold run keeps CLK high for 1 us, though with steps of up to 1 ns once the register is still. Each transient costs its simulation plus about 40 ms for the `reset`, in which ngspice re-loads the circuit, and the characteriser sends only the parameters that changed since the previous run. The machine's speed varies by some 15 % between runs with the same transients. The mismatch cases take 40 % of our tests, 280 samples of one or two registers, each sample its own ngspice process.

### Estimate for the whole library

The plan has 11 cells and one routed block. On 2 cores:

| step | estimate | basis |
|---|---|---|
| set-up, layouts, LEF, extraction | 2 min | about 1 min measured for six cells, plus margin for a cold apt |
| characterisation, 11 cells at 2 corners | 50 to 55 min | 4141 s of jobs measured for six cells, packed into 2107 s on 2 workers. Per corner we expect about 200 s for dp_m2nor4_1 (like dp_m2nand4_1), 210 to 280 s for each pulsed latch and for dp_sdl_1 (setup and hold searches on 1 us runs like the register's), and 100 s for the pulse generator, some 1900 to 2300 s of jobs more |
| block place and route | 6 min | the plan's budget, not measured yet |
| our tests and block benches | 16 min | 694 s measured, plus Icarus on 2,137 vectors and the extracted worst case at 2 corners |
| `signoff run` | 4 to 8 min | 127 s measured for six cells and six faults, growing with the abutment array, the routed block's DRC and LVS and 2 more faults |
| total | 78 to 87 min | against 60 |

The register costs 581 s of jobs and its mismatch and constraint cases about 450 s of tests, and the whole run would pass the 60-minute limit once the plan's cells and block exist. `signoff/pending` keeps this as the row plan:budget:characterisation. The delay tables of dp_pe4di_1 are the largest single cost, then the bisections, each step a whole transient, which the latches and dp_sdl_1 add once more, and then the mismatch samples, each of which loads the models in a process of its own.
