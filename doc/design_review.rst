=============
Design review
=============

The plan has had two reviews. The first, before design work, gave R1 to R16. The second was made by
reading the plan and the specification, with nothing simulated, and gave C1 to C4. Each row gives the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. The project's table of tests and their state is docs/review.md.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 27 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Magic grows nsdm, psdm and hvtp from the devices, so they stop short of the cell side and break
       nsdm.1 and hvtp.2 beside inv_1 in every flip.
     - high
     - The template sets MASKHINTS_NSDM, _PSDM and _HVTP to hd's full-width extents.
     - abutment; GDS extents test
   * - R2
     - A FET drawn alone fails nwell.4, LU.2 and LU.3 in Magic's full rules.
     - high
     - Every FET test layout carries its own body tap; arrays carry taps.
     - primitives drc
   * - R3
     - An nfet of W 0.36 um has no nfet_01v8 model in ngspice and extracts as special_nfet_01v8.
     - high
     - Schematics name it sky130_fd_pr__special_nfet_01v8; selda::fet returns the model.
     - lvs of fet_n_nf1, d3l22_1
   * - R4
     - areaid.standardc cannot be painted, and without FIXED_BBOX in internal units it came out doubled.
     - high
     - Standard-cell device types after ``tech unlock``; FIXED_BBOX in internal units; selda::views checks 81/4.
     - GDS test on d3l22_1
   * - R5
     - ``make test`` on a fresh clone built nothing, and hdref was left out of CI.
     - high
     - ``test`` depends on what it checks; three sign-off runs in order.
     - .ci/run
   * - R6
     - Kind analog with no spec row can never pass.
     - high
     - Locked row fet_ion_ratio at three corners on bench/fets.sp.
     - primitives spec
   * - R7
     - The ring cannot start: no reset, Verilog at X, silicon anywhere.
     - high
     - Reset variants as extra cells; the block bench starts in reset.
     - block bench
   * - R8
     - Characterisation costed at 10 minutes; measured sweeps make it 18 minutes a corner on 2 cores.
     - medium
     - 10 ps largest step held to a 1 ps run; ff and drives only when CI shows room.
     - step test; CI times
   * - R9
     - Whole-library characterisation leaves two edit loops an issue.
     - low
     - Per-cell Liberty targets, merged.
     - per-cell make target
   * - R10
     - One bench over all eleven cells cannot pass before step 3.
     - medium
     - Benches and rows split by step.
     - step-2 rows alone
   * - R11
     - An error in the null-only deck would leave CI green.
     - medium
     - One deck runs both sequences.
     - broken-copy digest test
   * - R12
     - A run shifted by one spacer puts a spacer-to-spacer step in a window.
     - medium
     - One unmeasured token shifts the parity.
     - synthetic-trace digest test
   * - R13
     - A spread in per cent is diluted by dead load.
     - medium
     - The binding figure is spread_fc in fC.
     - and_charge_spread row
   * - R14
     - The second charge method read the same current over the same window.
     - medium
     - A 100 pF reservoir and a hand sum of C V over the rising nodes.
     - one-token comparison
   * - R15
     - The 3% bound was missed 2.8 times and the fault moved the figure the wrong way.
     - high
     - Bound in fC; fault sized by its measured effect once the clean cells meet the bound.
     - and_rail_pulldown fault
   * - R16
     - A mismatches figure repeated the sign-off's logic check.
     - low
     - Dropped.
     - none needed
   * - C1
     - After the filter register captures a spacer, its own ps flips the filter's output, so with KN low
       the register can fall and rise again between spacers with no data; rail skew can make false data.
     - high
     - The filter's PS comes from a resettable latch that follows ps only while every bit of D is data and
       holds from the first returning spacer until all bits are data again. Which cell holds it is settled
       with spfilter_1.
     - ring bench, with the next stage's acknowledge early
   * - C2
     - The key-add stage acknowledges a spacer that has reached X while K still holds data, and then
       captures a valid word made with the old key.
     - high
     - Acknowledge with a C-element over the completions of X, K and the result register, as the AND of the
       D3L paper's figure 3 does.
     - ring bench with each operand's spacer delayed in turn
   * - C3
     - The CI budget counts characterisation at one corner and a 120-minute limit; at two corners and 60
       minutes, the reset variants alone can overrun.
     - medium
     - The limit is 60 minutes and both locked corners are costed; sweeps are to be shortened (several loads
       in one transient) with the accuracy checks kept.
     - CI log times
   * - C4
     - Stacks to met3 can be drawn but no test layout checks them; a one-cut met3 pad at minimum enclosure
       breaks m3.6.
     - medium
     - selda::via sizes every pad to its layer's minimum area; three met3 stack layouts with one and two
       cuts, and all six stacks in array_via.
     - primitives drc and lvs
