Design review
=============

This table holds the failing cases found by reading the library plan and by
small ngspice runs of schematics sized by its rules, followed by the cases
filed against the plan later. Each row gives the severity, the fix or the
reason there is none, and the test or run that covers the case. Where that
test does not exist yet, the row names the cell or block whose work will add
it, and the case stands in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 34 10 34 22

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - With its keeper removed, dp_msnor4f_1 still passed the keeper row.
       A quarter-VDD pulse leaves the nMOS sub-threshold, so Y lost under 2 %
       in 1 us, and a two-sided limit would have failed on clock feedthrough
       above VDD instead.
     - serious
     - Every data input moves 25 % of VDD towards evaluation 10 ns after the
       evaluate edge and stays there 500 ns, and the held node is read
       one-sided towards its evaluating rail. In schematic runs Y dipped about
       5 % with the keeper and fell about 80 % without it.
     - signoff spec rows keeper_min_* and keeper_end_* of every clocked gate
       (pending until each cell's keeper bench exists), met by dp_msnor4f_1,
       dp_msnor4f_2 and dp_msnand4_1. Faults keeper_removed_min and
       keeper_removed_end (``tests/faults/keeper_removed_dp_msnor4f_1.patch``),
       which the rows catch at 29 % (ss) and 35 % (tt).
   * - CI ran past 60 minutes. The budget lines already added up to 60, and
       one ngspice process per table spent 23 to 35 core-minutes loading the
       combined models before any transient.
     - serious
     - One ngspice process per cell and corner loads the models once and
       sweeps every table with ``alterparam`` and ``reset``. Each transient
       measures every output it moves, bisection stops after a fixed count,
       the step is at most 25 ps, and the plan aims at 50 minutes.
     - The CI timing table in the README. The first cell's work times
       ``signoff run``, the characteriser work times dp_pe4di_1 at both
       corners, and every later cell's work redoes the table.
   * - signoff's ``routed`` check takes one block and wants every row cell in
       it, and neither encoder variant alone holds all the cells.
     - serious
     - One block, pe16_pair, holds both encoders side by side on one CLK. It
       holds the TSPC variant alone until the pulsed-latch cells exist.
     - signoff ``routed`` on pe16_pair, added by the encoder block work (the
       TSPC variant first, the pulsed variant once dp_m2nor4_1 and dp_sdl_1
       exist).
   * - Driven alone by signoff, an unfooted high-skew cell with one input low
       during precharge leaves Y at 0.23 V (tt) or 0.26 V (ss), outside the
       10 % band. The encoder never drives it that way.
     - serious
     - A ``legal`` expression on dp_msnand4_1, dp_m2nand4_1 and dp_m2nor4_1
       keeps their data inputs at the precharge level while CLK = 0, and
       every precharge arc carries a ``when`` with that level. Each line is
       tried with ``signoff validate`` first.
     - signoff ``logic``, ``liberty`` and ``arcs`` on those three cells,
       added by each cell's own work. They pass on dp_msnand4_1 and
       dp_m2nand4_1.
   * - A set-dominant latch on an EP output keeps the false 1. With
       D0 = D15 = 1, EP15 reaches the rail at 232 ps (tt) before it is pulled
       down, and 96 of the 120 two-hot vectors do the same.
     - serious
     - dp_sdl_1 is used only on a monotonic domino node (Y3 of dp_m2nor4_1,
       as the valid flag), as in *High-Performance Priority Encoder for
       Content Addressable Memories*, section 3. The EP outputs of the pulsed
       variant go to pulsed latches.
     - Block function test on the pulsed variant (spec rows
       block_function_mismatches and block_function_vectors), added by the
       pulsed-variant block work.
   * - A 1.0 ns period fails at tt. The critical path from the PHI inverter
       through dp_msnor4f_2, Y2 of dp_m2nand4_1 and two inversions to the EP
       gate settled 395 to 577 ps after CLK fell, against a 500 ps window.
     - moderate
     - N is now an active-high kill driven straight from Y(j-1) of
       dp_m2nand4_1, which removes two inversions, and PHI comes from
       sky130_fd_sc_hd__clkinv_16. The period is 1.3 ns at tt and 2.0 ns at
       ss, with the capture edge less dp_tspcdff_1's Liberty setup as the
       deadline.
     - spec rows block_period_tt, block_period_ss and block_margin, from the
       worst-case bench on the extracted routed block, added by the block's
       worst-case work.
   * - On-grid pin access per cell pin was not defined. The vertical met1
       tracks meet a cell at 17 offsets, so a 0.33 um pin has no on-grid
       column at 9 of them, and the A pin of hd's own nor4_1 has fewer than
       2 points at 12.
     - moderate
     - The cell count is the least over the 17 offsets, signal pins are at
       least 0.51 um wide, and the block count is taken per placed instance
       pin beside OpenROAD's access points.
     - spec rows pin_access_cell, pin_access_cell_two (stretch) and
       pin_access_block, from our pin-access count, added by the pin-access
       work.
   * - The priority race of dp_pe4di_1 is never exercised, because the keeper
       row holds every D at 0. With D0 = D1 = 1, X1 dipped 17 to 23 % of VDD
       in schematic runs before it recovered, deepest at ff 100 C.
     - moderate
     - A race case applies D0 to D3 = 1 at their Liberty non_seq setup, with
       limits on the X nodes and on EP1 to EP3. Note that the 23 % dip at ff
       is already past the 20 % allowed, so this row is expected to bind
       once the ff corner is added.
     - spec rows race_x_dp_pe4di_1 and race_ep_dp_pe4di_1, met at tt and
       ss (x1 at 97.6 % and 96.6 % of VDD in the run at commit 8a27f98),
       and pending at ff until its Liberty exists.
   * - ss 100 C is not the leakiest corner. Off-current is 453 pA at ff
       (1.95 V, 100 C) against 40 pA at ss.
     - moderate
     - The ff corner is added with its own Liberty as the library grows, and
       the keeper and race rows then hold there too.
     - Pending row plan:corner:ff until the ff Liberty exists.
   * - Sizing by the paper's rules costs area. With a unit pMOS of 1.37 to
       1.49 um, dp_msnor4f_1 needs about 12 sites against 5 for nor4_1, and
       dp_m2nand4_1 about 22.
     - moderate
     - None to the rules, which are kept. The critical-path rule uses the
       series-equivalent width, the sizing script prints each cell's width
       beside its kit counterpart, and the denser layout is taken wherever
       the rules leave a choice.
     - The sizing report ``cells/sizing.md``, which sets each cell's drawn
       width beside its kit counterpart (dp_msnor4f_1 is drawn in 13 sites
       against 5 for nor4_1, with the 1.38 um unit pMOS of the sizing run),
       and the comparison with the kit, added by the comparison work. No spec
       row.
   * - c4m-pdk-sky130 gives diffusion and tap one end enclosure of licon,
       0.12 um, which is the tap rule licon.7. Drawn to it, the p row of
       dp_msnor4f_1 no longer fits 13 sites.
     - minor
     - The template generator takes the diffusion end enclosure from licon.5c
       (0.06 um) in the kit's Magic rules and keeps the tap value under its
       own name.
     - ``tests/test_template.py`` (generator output equals the committed
       table) and signoff ``drc`` on every cell.
   * - The valid flag of the pulsed variant runs a vector ahead of its EP
       outputs, because dp_sdl_1 is followed by no latch. With a vector
       D5 = 1 at edge 0 and zero at T, a register at 2T samples EP5 = 1 with
       valid = 0, and a function test that samples while CLK = 1 misses it.
     - serious
     - We adopt a 17th dp_plat_2 that captures the dp_sdl_1 output on the same
       output pulse, and a function test that samples all 17 outputs just
       before the next CLK rising edge. The TSPC variant already registers
       all 17 bits. The part is not built yet and the case is not simulated
       yet.
     - Block function test on the pulsed variant with that sampling point
       (spec rows block_function_mismatches and block_function_vectors),
       added by the pulsed-variant block work. Pending row
       plan:case:valid_flag_alignment.
   * - Nothing in the Liberty of dp_pe4di_1 asks D to stay stable during
       evaluation. A dp_tspcdff_1 on the same CLK changes D (old D3 = 1, new
       D0 = 1) a clock-to-Q after CLK rises, X3 has already fallen and cannot
       recover, so EP0 = EP3 = 1. A correctly timed non_seq setup check
       passes, because the change counts as data for the next edge.
     - serious
     - We adopt a no-change constraint on each D of dp_pe4di_1 over CLK = 1
       (setup to the rising edge, hold to the falling edge), with a test
       that STA flags this same-edge connection. The part is not built yet,
       and the Liberty form of the check depends on what the flow's OpenSTA
       times (see the page on parts not built yet).
     - The STA test of dp_pe4di_1, which needs pe16_pair and the STA of its
       flow. dp_pe4di_1 now carries a rise and a fall non_seq setup on
       every D, and the no-change constraint is not written yet. Pending
       row plan:case:pe4di_d_nochange.
   * - The race row only races against X0 (D0 to D3 = 1), so X1 and X2 never
       fall and their Z devices never block. With D0 = D1 = 0 and
       D2 = D3 = 1, X2 falls through a longer stack while X3 discharges, a
       timing that no row limits.
     - moderate
     - We adopt a race bench over every D pattern with two or more ones,
       with the winning D (the lowest index set) at its setup and the others
       both early and at setup. The bench reports the worst held node and the
       worst EP against the race limits. The part is not built yet and the
       case is not simulated yet.
     - ``tests/test_race_patterns.py``, the race bench over all 22 pattern
       runs at tt and ss. All meet the race limits at commit 8a27f98, the
       deepest dip 88.6 % of VDD at tt (x2, D1 and D2 at their setups).
   * - No figure checks that the output pulse of the pulsed variant ends
       before EP precharges. The output latches open after CLK rises while
       PHI falls, so if EP0 falls 300 ps after the edge and the pulse ends at
       350 ps, the latches store 0. The worst-case bench judges EP only up to
       the capture edge less setup.
     - serious
     - We adopt a figure on the extracted block at tt and ss. The first EP
       change after the capture edge, less the end of the output pulse and
       less the latch hold, must be at least 0 ps, and the latched outputs
       must hold the right values. The part is not built yet and the case is
       not simulated yet.
     - The output-pulse-end figure of the worst-case bench, added by the
       pulsed-variant block work. Pending row
       plan:case:output_pulse_end.
   * - The pulse generator is signed off driving 8 dp_plat_1 and 20 fF, but
       in the block it drives 16 latches and the wire across 16 cells. The
       slower edges eat the 1.3 margin, first at ss, and the worst-case bench
       reads EP before the output latches, so nothing sees it.
     - moderate
     - We adopt one dp_pulsegen_1 for every 8 latches in the block, and the
       capture row is run with 8 dp_plat_2 as well as 8 dp_plat_1, with the
       extracted wire load wherever it exceeds 20 fF. The part is not built
       yet and the case is not simulated yet.
     - spec row capture_ratio and its dp_plat_2 run, added by the
       pulsed-latch cells' work, and the latch count per generator in the
       block generator, added by the pulsed-variant block work. Pending row
       plan:case:pulsegen_load.
   * - In the TSPC variant the unfooted dp_msnand4_1 that gives COUT
       precharges one stage after PHI falls, sooner than the EP outputs, so
       the hold margin at the 17th output register may be below the 277 ps
       quoted for EP. Found by reading the plan, not simulated yet.
     - moderate
     - None yet. The worst-case bench on the extracted block measures the
       capture hold margin of every output register, COUT included.
     - The worst-case bench of pe16_pair, added by the block's worst-case
       work. Pending row plan:case:cout_hold_tspc.
   * - signoff's logic model moves two inputs at once only where neither may
       move alone, so it never precharges an unfooted gate once an input has
       fallen: from CLK = 1 with A = 0 only CLK is bound. The precharge arc of
       dp_msnand4_1, the clock pulses of all three cells and the energies of
       the NAND4's data pins are therefore never simulated again by
       ``arcs``, and non_seq setups are not simulated at all.
     - moderate
     - Each of these entries is compared at one table point with a deck of
       its own. The same holds for dp_m2nand4_1 and dp_m2nor4_1, whose
       ``legal`` has the same form.
     - ``tests/test_second_simulation.py`` (setup of A on both polarities,
       high and low pulses of dp_msnor4f_1 and dp_msnand4_1, the NAND4's
       precharge delay and energy, the energy of A to Y of dp_msnor4f_1).
   * - The supply energy of A to Y of dp_msnor4f_1 at tt grew from 5.4 fJ
       to 7.7 fJ and 8.2 fJ as the run went on 0.3, 2 and 5 ns past the
       edge, because the keeper stack's inner nodes discharge slowly. The
       second simulation, read over 2 ns, first disagreed by 28 %.
     - minor
     - Every energy is read from the start of the timed edge to 2 ns after
       its end, less the standing current there.
     - ``tests/test_second_simulation.py`` (within 20 %), and signoff
       ``arcs`` on the clock-related energies.
   * - A data input that rises with CLK's falling edge (the NAND4's
       precharge pair) also met the ``when`` of its data arc, so A to Y got a
       fall table that repeated the precharge arc.
     - minor
     - A data arc takes only moves in which CLK stands still, and a move
       with the clock belongs to the clock arc.
     - ``tests/test_characterise.py`` (the clock moves leave the data arc)
       and signoff ``liberty`` (no arc against the function).
   * - One ngspice session per cell and corner slowed from 0.13 s to 0.6 s a
       transient over some hundred runs, because every plot was kept.
     - moderate
     - Each run's plot is destroyed after its waveform is written, and the
       models are read as the section's plain includes in under a second
       instead of 8 to 10 s.
     - The characterisation times in the README's CI table.
   * - Characterisation takes most of the CI budget. Three four-input gates
       at two corners took 7.2 of the 9.9 minutes of ``.ci/run`` on two
       cores, 106 to 177 s per cell and corner, so the plan's 11 cells would
       take 33 to 41 minutes against the 15 it allows.
     - serious
     - Sending only the changed parameters to ngspice took a first 30 % off
       (10.4 minutes before). The multiple-output cells share one transient
       among the arcs that a move serves, start with the longest jobs, and
       name one side state in each ``when``, so five cells now take about
       19 of the 24.7 minutes of ``.ci/run`` (commit 8a27f98). The estimate
       for all 11 cells is still 58 to 70 minutes, so the constraint
       searches, which the register and latches add most of, must get
       cheaper first.
     - The CI timing table in the README. Pending row
       plan:budget:characterisation.
   * - In the first sizing of dp_pe4di_1 one N pMOS fed the pull-up of all
       four NORs and all four keepers. In a schematic run at tt a falling x0
       drew current through its own keeper from the shared node, and the
       other keepers passed the droop on, so x1 to x3 dipped by 16 % of VDD
       in every evaluation with D0 = 1, whatever the race.
     - serious
     - Each NOR has its own N pMOS, and its keeper is fed from that NOR's
       inner node. In the same run the dip with D0 to D3 = 1 fell to 6 % at
       tt, ss and ff. The cost is three 0.69 um pMOS.
     - Race bench of dp_pe4di_1 (spec rows race_x_dp_pe4di_1 and
       race_ep_dp_pe4di_1) and ``tests/test_race_patterns.py``.
   * - The kill N of dp_pe4di_1 pulls EP back to 0 in the middle of the
       evaluation, which the monotonic rule of our logic model forbade. The
       first characterisation therefore wrote the N arcs only from a falling
       N, a move the encoder never makes, and left out the kill itself.
     - serious
     - The family file names N as a kill, which may also rise in evaluation
       when that pulls outputs back. The D inputs keep the monotonic rule, so
       D0 can never rise after EP1 has risen. A trial of signoff's
       ``liberty`` check on a first library then asked for the late-D arcs
       (Dk rising to EPk rising) and the falling-N arcs as well, and the
       family file now lists both.
     - ``tests/test_logic.py`` (the kill's moves), signoff ``liberty``
       (complete arcs) and ``arcs`` on the N and D arcs.
   * - A DC operating point of dp_pe4di_1 with CLK = 1 and every D low found
       x2 at 0 V and EP2 high, a state that the keeper and NOR hold but that
       evaluation never reaches, and the leakage state was refused.
     - minor
     - Every dynamic node gets a ``.nodeset`` at its precharged level.
     - The output check of the leakage states in the characteriser.
   * - L0 of dp_m2nand4_1 moves Y0 whenever it moves, so no move of L0
       alone leaves the outputs still, and the characteriser found no way to
       read its capacitance.
     - minor
     - Its charge is read in a move that takes the outputs with it, and its
       input internal_power is zero, since that energy is in the output
       arcs.
     - signoff ``arcs`` (capacitance within a factor of 1.35).
   * - Two side states of an arc of dp_m2nand4_1 (L1 to Y2 with L3 low or
       high) had delays within a fraction of a percent but slews 7.5 % apart.
       Our probes took one as the slowest and signoff the other, so a slew
       entry failed ``arcs``.
     - moderate
     - The data, clock and kill arcs of dp_m2nand4_1 and dp_pe4di_1 name
       their slowest side state in full in the ``when`` (every other input
       high). This also halved the characterisation time of dp_pe4di_1.
     - signoff ``arcs`` on both cells.
   * - signoff compares the input energy of a pin over the states in which
       it moves with the outputs still. For CLK of dp_pe4di_1 those span
       under 1 fJ (no D set) to 32 fJ (a node discharging behind the kill),
       so the one figure we wrote failed at tt, and D3 failed the other way.
     - moderate
     - Each input of dp_pe4di_1 has one internal_power group for each class
       of state, with the state of median energy standing for its class.
     - signoff ``arcs`` (energy within a factor of 1.35).
   * - The setup search started the side state's data pins at their levels
       in the DC operating point, which charges the stack nodes of
       dp_pe4di_1 to the rail. A real precharge leaves them near VDD less a
       threshold, so the search missed the charge they share and wrote a D0
       setup at which x1 dips 14 % instead of 10 %.
     - serious
     - The side pins now rise with 50 ps edges 0.3 ns before the first timed
       edge, and the setups grew by about 35 ps at tt.
     - ``tests/test_second_simulation_priority.py`` (rising setup of D0),
       which found the case.
   * - signoff's input sequences never raise N once an EP has risen, so the
       kill arc of dp_pe4di_1, the arc that sets the encoder's period, is
       not simulated by ``arcs``.
     - moderate
     - A deck of our own compares it at the middle entry.
     - ``tests/test_second_simulation_priority.py`` (kill arc within 5 % or
       2 ps).
   * - dp_m2nand4_1 takes 21 sites and dp_pe4di_1 28, against 5 for nand4_1
       and nor4_1. In dp_pe4di_1 the ten pins and the x drops that share the
       pin row set the width, not the devices. Both cells use met1 inside
       (about 12.6 um of straps in dp_m2nand4_1), which the block's router
       must work around.
     - moderate
     - None to the sizing rules. The width is reported beside the kit
       counterpart, and the block's routing will show whether the met1
       straps cost routability.
     - The sizing report ``cells/sizing.md`` and signoff ``routed`` on
       pe16_pair, added by the block work.
   * - Magic keeps poly licons 0.235 um from p diffusion (licon.9 with
       psdm.5a), a rule that ``tech/template.toml`` lacks. The layout of
       dp_pe4di_1 carries it as a constant of its own.
     - minor
     - None yet. The template generator should read the rule from the kit's
       Magic rules, and the generator should take it from the template.
     - signoff ``drc`` (Magic) on every cell.
   * - After dp_tspcdff_1 captures a 0, x floats high while CLK is 1, and
       the falling y and n2 pull it down through the gate of MNX as CLK
       rises, to 62 % of VDD at tt and 65 % at ss on the schematic, past
       the retention row's 20 % band.
     - serious
     - A 0.42 um pMOS keeper MPK from p1 to x, gated by y, holds x through
       MPD and lets go as D rises. On the extracted netlist every storage
       node now stays within 0.02 % of its rail over the 1 us stops.
     - signoff spec rows retention_q_dp_tspcdff_1 and
       retention_node_dp_tspcdff_1, and ``tests/test_retention.py``.
   * - Under the kit's mismatch at 1.5 ns CLK slews, a kept 0 of
       dp_tspcdff_1 glitched and a chained register captured wrong; the
       third stage opened before y fell.
     - serious
     - Its third stage waits for clkd, CLK delayed by two inverters.
     - ``tests/test_tspcdff_mismatch.py``
   * - The Liberty hold of a captured 1 of dp_tspcdff_1 was optimistic,
       because each judged run ended before Q was lost.
     - serious
     - Each setup and hold capture is judged after 1 us of CLK high.
     - ``tests/test_tspcdff_constraints.py``
   * - States with a data input high in precharge came from the operating
       point only: dp_pe4di_1 fall setups up to 193 ps short, dp_msnor4f_2
       evaluate slews 8 % fast.
     - serious
     - Also raised in precharge; each figure takes the slower.
     - ``tests/test_precharge_states.py``
   * - dp_m2nand4_1 was characterised with equal loads on Y0 to Y3,
       unstated; a lighter output tied to heavier ones is slower than its
       table.
     - moderate
     - README says so: read each table at the heaviest load.
     - None; one unequal-load bench run (bab20d1).
   * - Leakage of a dynamic register state is not a plain DC operating
       point. There the floating nodes settle where their leakage balances,
       which a stopped register reaches only after far longer than its
       retention time: y at 0.46 V in the clock-high state with D = 1 and
       Q = 0 (32 nW at tt), qb at 0.63 V after a long clock-low stop with
       Q = 1 (0.9 uW at tt). A transient reads solver noise on the
       floating nodes as hundreds of pW.
     - moderate
     - The characteriser holds each storage node at its level and counts a
       node held high as a supply. signoff compares leakage at a plain
       operating point in the states that keep Q there, among them
       CLK & D & !Q at tt, where it reads 28.8 nW against 16.5 pW; that
       item stands in ``signoff/pending`` as a tool row. A clock stopped for
       much longer than 1 us is outside the register's use, and the README
       says so.
     - ``tests/test_second_simulation_register.py`` (hand calculation),
       signoff ``arcs`` in the other states.
   * - The first register characterisation timed the input energy of D
       0.3 ns after a falling clock edge, before y had precharged through
       its 0.42 um pMOS at ss, so the precharge was charged to D (24.1 fJ
       against 15.7 fJ).
     - moderate
     - Every timed move now waits 1 ns after the falling edge of the first
       capture.
     - signoff ``arcs`` (energy of D when !CLK at ss), which found it.
   * - The clock pin of dp_tspcdff_1 takes 9.24 fF at tt against the
       1.8 fF of dfxtp_1, because CLK drives the clocked stacks, the wide
       one of y included, and the clock delay inverter. The 33 registers of
       pe16_pair put about 300 fF on CLK.
     - moderate
     - None in the cell. The block's clock tree must be sized for it.
     - The block work (clock tree and its slew at the registers).
   * - The setup of a falling D of dp_tspcdff_1 is 178 ps at tt with 10 ps
       slews and 524 ps with 0.5 ns slews, against 74 ps at 10 ps on the
       schematic before the second stage was widened. x rises through two
       0.69 um pMOS in series into the 1.68 um gate of MNX. The block's
       worst case takes this setup off its window before the capture edge.
     - moderate
     - None yet. The first stage is sized as a non-critical network by the
       rules. If the block's worst case misses, MPD and MPC at 1.38 um
       (two more p fingers, for which the p row has room) roughly halve the
       rise of x.
     - The extracted-block worst case at tt and ss, added by the block work.

