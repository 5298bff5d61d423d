=============
Design review
=============

The plan has had four reviews. The first, before design work, gave R1 to R16. The second was made by
reading the plan and the specification, with nothing simulated, and gave C1 to C4. The third, of step 2's
plan after step 1 landed, gave S1 to S5, S5 from a second simulation of the extracted d3l22_1. The fourth,
of the early routed block, gave B1 to B5. The fifth, of step 3's plan after step 2 landed, worked a
gate-level event model of the 2-bit ring and gave T1 to T5; the register's three-stage pipeline bench
found T6 and T7 once d3lreg_1 was drawn. Each row gives the failing case, its severity, the fix or the
reason for none, the test or run that covers it, and the state of that test. This is the project's one
review table.

A state says "shown" only where the named test or run passes today; "partly" says what is and is not
covered; "not yet" names the part that brings the test.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 22 22 16

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - R1
     - Magic grows nsdm, psdm and hvtp from the devices, so they stop short of the cell side and break
       nsdm.1 and hvtp.2 beside inv_1 in every flip.
     - high
     - The template sets MASKHINTS_NSDM, _PSDM and _HVTP to hd's full-width extents.
     - ``signoff run signoff/d3l.toml``, check abutment (d3l22_1 beside the kit's cells, every flip);
       tests/selda.test reads nsdm, psdm and hvtp at hd's extents from the GDS of d3l22_1.
     - shown for d3l22_1
   * - R2
     - A FET drawn alone fails nwell.4, LU.2 and LU.3 in Magic's full rules.
     - high
     - Every FET test layout carries its own body tap; arrays carry taps.
     - ``signoff run signoff/primitives.toml``, check drc on the fourteen FET layouts and both FET arrays,
       each with its body tap.
     - shown
   * - R3
     - An nfet of W 0.36 um has no nfet_01v8 model in ngspice and extracts as special_nfet_01v8.
     - high
     - Schematics name it sky130_fd_pr__special_nfet_01v8; selda::fet returns the model.
     - ``signoff run signoff/primitives.toml``, check lvs of fet_n_nf1 at W 0.36 um; ``signoff run
       signoff/d3l.toml``, check lvs of d3l22_1.
     - shown
   * - R4
     - areaid.standardc cannot be painted, and without FIXED_BBOX in internal units it came out doubled.
     - high
     - Standard-cell device types after ``tech unlock``; FIXED_BBOX in internal units; selda::views checks
       81/4.
     - tests/selda.test: 81/4 equals the cell box in the GDS of d3l22_1; selda::views refuses a row cell
       whose 81/4 differs.
     - shown
   * - R5
     - ``make test`` on a fresh clone built nothing, and hdref was left out of CI.
     - high
     - ``test`` depends on what it checks; three sign-off runs in order.
     - ``.ci/run`` on a fresh clone with an empty HOME.
     - partly: ``make test`` builds the views, the extracted netlists and the Liberty, and runs primitives,
       hdref and d3l in that order; the block is not built yet
   * - R6
     - Kind analog with no spec row can never pass.
     - high
     - Locked row fet_ion_ratio at three corners on bench/fets.sp.
     - ``signoff run signoff/primitives.toml``, row fet_ion_ratio at tt, ss and ff; tests/bench.test picks
       the least ratio from unequal values in both orders.
     - shown: least ratio 0.918 at ff (bound 0.90), with the shared FETs drawn with selda::fet's default
       contacts (``signoff run signoff/primitives.toml``, 2026-12-19)
   * - R7
     - The ring cannot start: no reset, Verilog at X, silicon anywhere.
     - high
     - Reset variants as extra cells; the block bench starts in reset.
     - block gate-level bench from reset.
     - not yet: lands with d3lreg_1, kigen_1 and the block
   * - R8
     - Characterisation costed at 10 minutes; measured sweeps make it 18 minutes a corner on 2 cores.
     - medium
     - 10 ps largest step held to a 1 ps run, or 0.25% of a window over 4 ns; ff and drives only when CI
       shows room.
     - tests/test_char_run.py holds char's own run of A to Y of d3l22_1 at tt (largest step 10 ps, and a
       quarter of the input ramp) to a 1 ps run at all 49 points of both edges, and xnor2_1's rise at the
       largest load (steps near 35 ps) likewise at every slew; CI times in README section 8.
     - shown: worst 0.49 ps (pytest, 2026-12-19, layout before the S5 redraw); a flat 10 ps step gave 1.05
       ps at the 10 ps slew, which the ramp limit answers; a 20 ps largest step gave 1.0005 ps (pytest,
       2026-12-20), so it stays 10 ps below 4 ns; the window share gave 0.94 ps on xnor2_1 and 0.88 ps on
       d3lreg_1 at the two largest loads (a run of the same comparison, 2026-12-20)
   * - R9
     - Whole-library characterisation leaves two edit loops an issue.
     - low
     - Per-cell Liberty targets, merged.
     - ``make build/char/tt_025C_1v80/d3l22_1.lib`` rebuilds one cell at one corner, and the merged library
       follows it.
     - shown: about 10 s for d3l22_1 at one corner
   * - R10
     - One bench over all eleven cells cannot pass before step 3.
     - medium
     - Benches and rows split by step.
     - step-2 spec rows pass with step 2 alone.
     - shown: release_central, hold_central and static_hold_th22 pass at both corners with the five step-2
       cells alone, d3l34_1 and d3l34w22_1 walked through every directed edge of the 4-cube
       (``signoff run signoff/d3l.toml``, 2026-12-20)
   * - R11
     - An error in the null-only deck would leave CI green.
     - medium
     - One deck runs both sequences.
     - a broken copy of the null part of bench/and.sp fails the digest.
     - shown: bench/and.sp runs both copies in one transient, and a lost cell, crossed rails or a lost
       supply reading in the null part alone void every figure (tests/test_digest_charge.py, on stand-in
       cells)
   * - R12
     - A run shifted by one spacer puts a spacer-to-spacer step in a window.
     - medium
     - One unmeasured token shifts the parity.
     - digest test on a synthetic trace with the parity shift.
     - shown: the digest finds the parity shift and four tokens of each value at each parity on synthetic
       traces, and a window from the spacer edge fails the hand sums (tests/test_digest_charge.py)
   * - R13
     - A spread in per cent is diluted by dead load.
     - medium
     - The binding figure is spread_fc in fC.
     - row and_charge_spread reads spread_fc.
     - shown: and_charge_spread passes on spread_fc, 1.71 fC at tt and 1.89 fC at ss (``signoff run
       signoff/d3l.toml``, 2026-12-20)
   * - R14
     - The second charge method read the same current over the same window.
     - medium
     - A 100 pF reservoir and a hand sum of C V over the rising nodes.
     - reservoir and hand-sum comparisons at one token.
     - shown: on bench/and.sp at tt, token 2 draws 85.22 fC, 0.24% from a 100 pF reservoir and 7.0% from
       the hand sum of C V, and the window from the spacer edge misses the hand sum by more than 25%
       (tests/test_digest_charge.py, 2026-12-20)
   * - R15
     - The 3% bound was missed 2.8 times and the fault moved the figure the wrong way.
     - high
     - Bound in fC; fault sized by its measured effect once the clean cells meet the bound.
     - fault and_rail_pulldown fails spec:and_charge_spread.
     - shown: the bound is in fC and the clean cells meet it at both parities and corners (1.71 fC at tt,
       1.89 fC at ss); the fault, one half of d3l22_1's first-stage pull-down widened from 0.36 to 1.36 um,
       the smallest on a 0.05 um grid of added widths, takes it to 3.17 fC at tt and signoff's faults
       check catches it (``signoff run signoff/d3l.toml``, 2026-12-20)
   * - R16
     - A mismatches figure repeated the sign-off's logic check.
     - low
     - Dropped.
     - none needed: the row is gone from the specification.
     - closed
   * - C1
     - After the filter register captures a spacer, its own ps flips the filter's output, so with KN low
       the register can fall and rise again between spacers with no data; rail skew can make false data.
     - high
     - The filter's PS comes from a resettable latch that follows ps only while every bit of D is data and
       holds from the first returning spacer until all bits are data again. Which cell holds it is settled
       with spfilter_1.
     - ring bench, with the next stage's acknowledge early.
     - not yet: lands with spfilter_1 and the block; listed in signoff/pending under block:function
   * - C2
     - The key-add stage acknowledges a spacer that has reached X while K still holds data, and then
       captures a valid word made with the old key.
     - high
     - Acknowledge with a C-element over the completions of X, K and the result register, as the AND of the
       D3L paper's figure 3 does.
     - ring bench with each operand's spacer delayed in turn.
     - not yet: lands with the block; listed in signoff/pending under block:function
   * - C3
     - The CI budget counts characterisation at one corner and a 120-minute limit; at two corners and 60
       minutes, the reset variants alone can overrun.
     - medium
     - The limit is 60 minutes and both locked corners are costed; sweeps are to be shortened (several
       loads in one transient) with the accuracy checks kept.
     - CI log times against the 60-minute limit; ``make bench-char``.
     - partly: see README section 7 for the last CI time; ``make bench-char`` with two workers took 169 s
       for d3l22_1 and the four hd cells at both corners (2026-12-19). The whole library and the reset
       variants are not drawn yet, so the budget is not shown for them
   * - C4
     - Stacks to met3 can be drawn but no test layout checks them; a one-cut met3 pad at minimum enclosure
       breaks m3.6.
     - medium
     - selda::via sizes every pad to its layer's minimum area; three met3 stack layouts with one and two
       cuts, and all six stacks in array_via.
     - ``signoff run signoff/primitives.toml``: via_li1_met3, via_met1_met3 and via_met2_met3 (one and two
       cuts each), and array_via with all six stacks at one and two cuts, pass drc and lvs.
     - shown
   * - S1
     - d3l34w22 chosen by its own charge spread: alone it spread 4.28 fC in planning, inside the AND 3.57
       fC; a candidate that looks better alone may beat only the gate's figure, and a miss found in step 3
       would reopen a signed-off step-2 cell.
     - high
     - Choose it by the AND deck's spread_fc at both parities, with a schematic C-element standing in for
       th33_1.
     - bench/study/and_study.sp, its table in the closing note of the d3l34w22 issue.
     - shown: bench/study/and_study.sp with eight schematic candidates (``make and-study``, 2026-12-19):
       d3l34w22_staggered 1.02 / 0.87 fC at tt with a split-stack xnor2, chosen and drawn; the extracted
       d3l34w22_1 gives 1.98 / 0.93 fC at tt and 2.15 / 0.91 fC at ss in the same deck (``make and-study``,
       2026-12-20), against the planning figure of 3.57 fC. With the old xnor2_1 no candidate met
       3.0 fC; with xnor2_1 redrawn with split stacks and th33_1 drawn, every candidate meets it, and the
       drawn cells give 1.71 / 1.14 fC at tt and 1.89 / 0.85 fC at ss (``make and-study``, 2026-12-20).
       The gated deck, bench/and.sp, is and_charge_spread's row in signoff/pending
   * - S2
     - Orders and widths alone were tried in planning (six orders, 4.4 to 7.0 fC); each drawn trial costs a
       DRC- and LVS-clean layout.
     - medium
     - Search other circuits too (a network split per product term), on schematics first; draw only the
       winner and confirm on extraction.
     - the same study, schematic and extracted rows.
     - shown: eight circuits tried beside orders and widths (about 130 variants screened) on schematics,
       and only the winner drawn and confirmed on extraction (README section 3)
   * - S3
     - One issue for xnor2_1, th22_1, two benches, a fault and three repairs, with char/ proven only on a
       positive-unate cell: th22_1 needs state set-up and a statetable, xnor2_1 binate arcs, d3l34 and
       d3l34w22 the slowest of up to seven side states.
     - medium
     - th22_1 with state characterisation; xnor2_1 with binate arcs and side states; repairs apart.
     - each cell's arcs and liberty checks at both corners.
     - shown: th22_1 is characterised with its held state set by input walks, a statetable, conditional
       arcs and leakage in each held state, and passes liberty, arcs and logic at both corners (``signoff run
       signoff/d3l.toml``, 2026-12-19); tests/test_char_state.py. xnor2_1's binate arcs, each under its own
       condition, pass the same checks (tests/test_char_pick.py). d3l34_1 and d3l34w22_1 take each arc
       from the slowest of its side states and each energy from the side state whose rise and fall draw
       the most together, and pass liberty, arcs and logic at both corners (``signoff run
       signoff/d3l.toml``, 2026-12-20)
   * - S4
     - A repair would have renamed this file, the review record the request names.
     - low
     - This file stays and is the one review table, with the state of each test; the project's former
       second table (docs/review.md) is folded into it.
     - this file, with a state for each row.
     - shown
   * - S5
     - d3l22_1's documents described a B-then-A and an A-then-B half, but the CDL and the layout put B next
       to VGND in both (the same stack twice), so x1 and x2 charged in one input order only (on
       extraction, when B fell before A); B's input capacitance was 2.46 fF against A's 2.06 fF
       (extracted, tt).
     - high
     - One half redrawn as VGND-A-B-yb: gates B A B A, B joined by a poly bridge over the pull-up, A by li1
       over gate 2, Yb on met1, still 6 sites; pin capacitances within 5%.
     - ``python3 -m digest order`` (``make study``) on bench/study/d3l22_order.sp: charge per window, A
       first against B first, old and new layout; tests/test_digest_order.py; d3l.toml drawn checks and
       logic of d3l22_1.
     - shown: largest order difference 1.228 fC old, 0.091 fC new at tt (0.770 and 0.070 fC at ss); A 2.33
       fF, B 2.37 fF at tt (2026-12-19)
   * - B1
     - ORFS's defaults put kit buffers on every port and may swap a library xnor2_1 for the kit's; the
       routed check still passes, because its LVS compares the GDS with the database's own netlist;
       dont_touch on instances breaks power connection and then LVS.
     - high
     - DONT_BUFFER_PORTS, SKIP_INCREMENTAL_REPAIR, the library's own cell_footprint, no instance dont_touch
       at the power grid, and an instance check of 6_final.odb against block/*.v.
     - the instance check, with a planted extra buffer and a swapped master that must fail it.
     - shown: block/config.mk sets DONT_BUFFER_PORTS, SKIP_INCREMENTAL_REPAIR and no dont_touch; every
       library cell has a cell_footprint of its own; block/check_block.tcl holds 6_final.odb to
       block/d3l_stage.v in ``make block`` (49 instances), and tests/test_block_check.py plants an extra
       kit buffer and a swapped master, which it fails (2026-12-20)
   * - B2
     - The floorplan's eliminate_dead_logic removes any cell whose output reaches no port: a closed ring
       would vanish and the routed check would find its cells missing.
     - high
     - Every cell's output reaches a port, or cells are protected only around that step.
     - the instance check; the routed check's use of every cell.
     - shown: every cell of block/d3l_stage.v drives a port or the completion tree, whose output done is a
       port; the instance check finds all 49 instances after routing, and the routed check finds every
       drawn cell, d3l12_1 and d3l23_1 among them, in use (``signoff run signoff/d3l.toml``, 2026-12-20)
   * - B3
     - The routed check judges every listed cell; with step-3 cells undrawn it failed on a missing GDS even
       with routed:run pending.
     - medium
     - One pending row a cell not drawn yet (d3l:routed:CELL), removed as each cell joins the block.
     - signoff routed open on exactly those rows.
     - shown: signoff/pending holds d3l:routed:CELL for the four step-3 cells and three reset variants not
       drawn yet, and the routed check is open on exactly those (``signoff run signoff/d3l.toml``,
       2026-12-20); d3l12_1 and d3l23_1 left the list as they joined the block
   * - B4
     - A small core stops at the power grid: PDN-0185, insufficient width for met4 straps at the platform's
       27.14 um pitch.
     - medium
     - A fixed die and core area that fits the grid, grown as cells join.
     - ``make block`` in CI.
     - shown: a 60 x 60 um die with a 48.76 x 48.96 um core routes clean in ``make block``, which CI runs
       (2026-12-20)
   * - B5
     - With SYNTH_NETLIST_FILES every ``make`` re-runs the whole flow, a failed step leaves the previous
       6_final in place, and detailed routing with violations exits 0.
     - medium
     - File targets on the sources; old results deleted first; results copied only on success; violations
       fail the build.
     - a second ``make block`` does nothing; a planted routing failure leaves no 6_final.
     - shown: tests/test_block_make.py finds the built block up to date, and runs the recipe with a stand-in
       flow that fails or leaves routing violations, after which no 6_final is left (2026-12-20)
   * - T1
     - KI = XNOR(KO, KN) XOR ps is a parity of three inputs, so it pulses whichever of KO and ps moves
       first: with the register and the next stage at data (KI = 1), the register takes the all-one
       spacer, KO and ps both rise, and either midway state gives KI = 0, so the register passes a falling
       wave while the next stage still holds data (about 0.7 pulses a spacer capture in the model).
     - high
     - At a complete spacer KI comes from the rails (all 1: KI = !KN; all 0: KI = KN), and ps only while
       the word holds data or is part-way: KI = KO ? (KN xor rail) : (!KN xor ps), drawn with its
       consensus terms (kigen_1).
     - bench/kigen.sp on the extracted kigen_1 at tt and ss: KI's largest excursion against its final level
       over every register move, bound 0.10 of vdd.
     - not yet: lands with kigen_1; its bench row is listed in signoff/pending
   * - T2
     - ps taken from one bit's rails deadlocks a 2-bit register: bit 0's spacer arrives first, ps flips,
       KI flips while bit 1 still holds data, and bit 1's spacer is never taken (0 of 40 seeds in the
       model with one-bit ps, 40 of 40 with ps over every rail). A ring of one-bit stages cannot show it.
     - high
     - ps is a C-element of every rail of the word (a th22_1/th33_1 tree), an input of kigen_1; the PS
       latch of C1 reads the same word-level ps.
     - the gate-level ring of 2-bit stages with one bit delayed by an SDF file; the key-add ring bench's
       delayed-operand runs.
     - not yet: lands with kigen_1 and the key-add ring; listed in signoff/pending under block:function
   * - T3
     - With every register reset to the all-zero spacer the ring holds no data token: the filter turns the
       held 00 into 11, the X register goes from spacer to spacer, its parity parts from K's and the ring
       stalls at 0 tokens (0 of 40 seeds).
     - high
     - A register bit reset to DATA0 (d3lreg_rd0_1) in the filter register, with kigen_r_1 holding ps at 0;
       d3lreg_r0_1 resets the other registers to the all-zero spacer. Each is a library cell with every
       view.
     - the ring bench from reset; a planted all-spacer reset of the ring, which must stall.
     - partly: d3lreg_r0_1 and d3lreg_rd0_1 are drawn and pass every check of signoff/d3l.toml; the
       three-stage pipeline bench starts from d3lreg_rd0_1's DATA0 and fails with stage 1 reset to a
       spacer (pytest, 2026-12-20); kigen_r_1 and the ring follow, listed in signoff/pending
   * - T4
     - spfilter_1 as a two-level sum of products glitches on the rail that stays high: with PS = 0 and the
       filter register holding 11 under KI = 0, D moves from 00 to data, the staying rail passes from the
       spacer term to the data term and dips, its TH22 falls and holds, and the word never completes
       (stall after 2 tokens in the model, every seed). Settled-level checks do not see it.
     - high
     - Y0 = D0 !D1 + !D1 !PS + D0 !PS and Y1 likewise, the consensus term drawn in the same complex gate.
     - a bench row on the extracted spfilter_1 (the staying rail above 0.9 vdd over every move, tt and
       ss), and a planted patch that removes the consensus devices, which the row must catch.
     - not yet: lands with spfilter_1; its bench row is listed in signoff/pending
   * - T5
     - Step 3 holds about 80 to 90 arc sweeps a corner against step 2's 32, mostly binate or with state,
       at 16 to 23 s a sweep on one core: 60 to 75 CPU-minutes, not the 25 planned, so CI nears 50 to 60
       minutes on 2 cores.
     - medium
     - Characterisation sweeps every side state at five probes (the named point and the ends of its row
       and column) and the full grid only for the slowest of each arc, with the arcs check judging the
       pick. A cell with state is measured an edge a copy from each held state, its outputs forced to
       the state's levels and let go, not walked there. ngspice solves with KLU; windows over 4 ns take
       steps of 0.25% of the window. The three register cells take a 5 by 5 grid of the kit's, to
       61 fF.
     - each issue's 2-core ``make test`` time in its closing note; ``make bench-char`` over the library;
       tests/test_char_cut.py (the pick in both orders, a turn of the order at a probe just either side
       of the margin, a turn at a grid corner as a listed miss) and tests/test_char_run.py (the steps
       against 1 ps steps).
     - partly: with d3l12_1 and d3l23_1 drawn, ``make test`` took 2120 s and 2266 s in two runs on a fresh
       clone pinned to two cores; with th33_1 and the new xnor2_1 2515 s, and with bench/and.sp and its
       fault 2942 s, with about 2650 s of characterisation jobs (.ci/run, 2026-12-20). With the cut sweep
       and the three register cells 3168 s, with 3014 s of characterisation jobs, of which the register
       cells took about 2000 s (.ci/run, 2026-12-20, commit 7c87c26), and 2904 s once the printed order
       studies left ``make test`` (commit e1a2702): under the 60-minute limit, over the aim of 45 minutes. ``make bench-char`` gives the library's 2837 CPU s, and the cut's tables lie
       within the arcs check's tolerance of the whole sweep's (README section 8).
   * - T6
     - KI = KO ? (KN xor rail) : (!KN xor ps) with one rail of a 2-bit word stalls: the word leaves a
       spacer, one bit takes data before the other, the chosen rail moves, KI closes and the other bit
       never captures (three-stage pipeline with bit 1's D 3 ns late: stage 3 stops at token 0 with bit 0
       at DATA0 and bit 1 waiting). No single rail serves, since each moves for some data value.
     - high
     - In the spacer term the word's level AND(rails) | ps OR(rails) stands for the rail: at a complete
       spacer it is the rails' own value, and part-way it is ps, which keeps T1's property. kigen_1 is
       drawn to it or to an equivalent.
     - bench/pipeline_tb.v computes KI so, with each bit's D and KI skewed in turn;
       tests/test_pipeline.py keeps the one-rail form as a planted case that must fail, and the parity
       form of T1 as well.
     - shown at gate level: 33 tokens, 0 errors in the three runs, and the one-rail form fails (pytest,
       2026-12-20); the parity form is a listed miss since the models' specify delays (0.28 ns and more)
       filter its 0.24 ns pulse; the drawn kigen_1 follows in its own issue
   * - T7
     - A register's KI changes on its own capture and must reach every bit before the upstream stage's
       next spacer reaches D: with KI 2 ns late at one bit and the D wires at 0.05 ns the pipeline stalls.
     - medium
     - KI is placed and routed beside its register's bits, and the ring's SDF runs skew KI as well as D.
     - bench/pipeline_tb.v's KI-skew run (D wires 3.05 ns, bit 0's KI 2 ns late) and its planted case with
       KI later than the upstream spacer, which must fail.
     - partly: shown at gate level (pytest, 2026-12-20); the margin on routed wires is the ring's
