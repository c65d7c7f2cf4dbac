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
       added by each cell's own work. They pass on dp_msnand4_1.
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
     - spec rows race_x_dp_pe4di_1 and race_ep_dp_pe4di_1, added by
       dp_pe4di_1's work.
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
     - The STA test of dp_pe4di_1, added by dp_pe4di_1's work on the
       characteriser. Pending row plan:case:pe4di_d_nochange.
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
     - The race bench of dp_pe4di_1 behind spec rows race_x_dp_pe4di_1 and
       race_ep_dp_pe4di_1, added by dp_pe4di_1's work. Pending row
       plan:case:race_all_patterns.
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
       (10.4 minutes before). The setup searches, about half of every job,
       and the ``reset`` of every run, about 40 ms, are the next places to
       cut. The cells of the next issues wait for it.
     - The CI timing table in the README. Pending row
       plan:budget:characterisation.
