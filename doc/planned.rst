Parts not built yet
===================

dp_msnor4f_1, dp_msnor4f_2, dp_msnand4_1, dp_m2nand4_1 and dp_pe4di_1 are
built and characterised, and the README describes them. The cells below,
the encoder block and the fast hot corner follow the library plan, and each
carries rules that the locked specification rows do not state. A rule binds from the day its part is
started, and until then the part stands in ``signoff/pending``. None of the
added rules below has been simulated yet.

Decision gates
--------------

dp_m2nor4_1
   The dual of dp_m2nand4_1, with a shared pMOS chain and parallel nMOS
   evaluation, precharged high. It is the decision stage of the pulsed
   variant, and its ``legal`` holds G0 to G3 at their precharge level while
   CLK = 0.

Priority cell
-------------

dp_pe4di_1 is built. Beside its non_seq setup, each D carries a no-change
constraint over CLK = 1 (setup to the rising edge, hold to the falling
edge), and an STA test shows that a dp_tspcdff_1 on the same CLK driving D
is flagged. This rule is not met yet.

Note that the standalone OpenSTA 3.1.0 reads Liberty ``nochange_*`` arcs
but builds no check from them. On a small hand-written library it also
timed a ``non_seq_setup_rising`` arc against the launching edge itself, so
it flagged the PHI connection as well. The STA test therefore has to flag
the same-edge connection and pass the PHI connection of pe16_pair, in the
STA that the flow uses, before the rule counts as met. In pe16_pair D
changes a register clock-to-Q after CLK rises, and PHI falls a clkinv_16
delay after it, so the hold side of the constraint has only the difference
as slack. The test needs the block and its STA, so it waits for them.

Latches
-------

dp_tspcdff_1 is built. Its Liberty setup sets the deadline of the block's
worst case, which waits for the block.


dp_pulsegen_1
   Makes the pulse P after CLK rises, characterised as a stated bench of CLK
   to P delay and P width under load. It drives at most 8 latches in any
   block. The capture row is run with 8 dp_plat_2 as well as 8 dp_plat_1,
   and with the extracted wire load wherever that exceeds 20 fF. The
   chain-shortened fault must fail the capture row at ss.

dp_plat_1
   The pulsed latch of the input register of the pulsed variant. Q follows D
   while P = 1, and setup and hold are written against P.

dp_plat_2
   The drive-2 pulsed latch of the output register of the pulsed variant.
   There are 17 of them, 16 for the EP outputs and one that captures the
   dp_sdl_1 valid flag on the same pulse.

dp_sdl_1
   The set-dominant latch of *High-Performance Priority Encoder for Content
   Addressable Memories*, section 3. It catches a monotonic falling edge and
   holds it through precharge, so it sits only on a monotonic domino node,
   which in pe16_pair is Y3 of dp_m2nor4_1. Its output goes to a dp_plat_2,
   never straight to the block's output.

Encoder block
-------------

pe16_pair
   Two 16-bit priority encoders side by side on one CLK, the TSPC variant
   and the pulsed-latch variant, with a deliberate floorplan for 60 % core
   utilisation. It holds the TSPC variant alone until the pulsed-latch cells
   exist. The pulsed variant registers all 17 outputs like the TSPC
   variant, and with one dp_pulsegen_1 for every 8 latches it needs 2
   generators for the 16 input latches and 3 for the 17 output latches.

   The function test samples all 17 outputs of both variants just before
   the next CLK rising edge. On the extracted block at tt and ss, the first
   EP change after the capture edge, less the end of the output pulse and
   less the latch hold, must be at least 0 ps, and the latched outputs must
   hold the right values. The same bench measures the capture hold margin
   of every output register of the TSPC variant, COUT included. The
   unfooted dp_msnand4_1 precharges one stage after PHI falls, sooner than
   the EP outputs, so its margin may be smaller than the 277 ps of EP.

Fast hot corner
---------------

The ff corner (1.95 V, 100 C) leaks about ten times more than ss (453 pA of
off-current against 40 pA) and is the worst corner for keepers and the race.
It is added with its own Liberty as the library grows, and the keeper and
race rows hold there as well. Schematic runs put the race dip of X1 at up to
23 % of VDD at ff, which is already past the 20 % the race row allows.
