# Review table

Each finding of the design review (R1 to R16) and of the second review of the plan (C1 to C4) is listed
below with the test or run in this project that shows its fix, and its state. The findings themselves, with
their failing cases, severities and fixes, are kept in doc/design_review.rst.

| id | test or run that shows it | state |
|---|---|---|
| R1 | `signoff run signoff/d3l.toml`, check abutment (d3l22_1 beside the kit's cells, every flip); tests/selda.test reads nsdm, psdm and hvtp at hd's extents from the GDS of d3l22_1 | shown for d3l22_1 |
| R2 | `signoff run signoff/primitives.toml`, check drc on the fourteen FET layouts and both FET arrays, each with its body tap | shown |
| R3 | `signoff run signoff/primitives.toml`, check lvs of fet_n_nf1 at W 0.36 um; `signoff run signoff/d3l.toml`, check lvs of d3l22_1 | shown |
| R4 | tests/selda.test: 81/4 equals the cell box in the GDS of d3l22_1; selda::views refuses a row cell whose 81/4 differs | shown |
| R5 | `.ci/run` on a fresh clone with an empty HOME | partly: `make test` builds the views, the extracted netlists and the Liberty, and runs primitives, hdref and d3l in that order; the block is not built yet |
| R6 | `signoff run signoff/primitives.toml`, row fet_ion_ratio at tt, ss and ff; tests/bench.test picks the least ratio from unequal values in both orders | shown |
| R7 | block gate-level bench from reset | not yet: lands with d3lreg_1, kigen_1 and the block |
| R8 | tests/test_char_run.py holds char's own run of A to Y of d3l22_1 at tt (largest step 10 ps, and a quarter of the input ramp) to a 1 ps run at all 49 points of both edges: worst 0.49 ps (pytest, 2026-12-19). A flat 10 ps step gave 1.05 ps at the 10 ps slew, which the ramp limit answers. CI times in README section 7 | shown |
| R9 | `make build/char/tt_025C_1v80/d3l22_1.lib` rebuilds one cell at one corner (about 10 s), and the merged library follows it | shown |
| R10 | step-2 spec rows pass with step 2 alone | not yet: lands with the step-2 benches |
| R11 | a broken copy of the null part of bench/and.sp fails the digest | not yet: lands with bench/and.sp |
| R12 | digest test on a synthetic trace with the parity shift | not yet: lands with bench/and.sp |
| R13 | row and_charge_spread reads spread_fc | not yet: lands with bench/and.sp |
| R14 | reservoir and hand-sum comparisons at one token | not yet: lands with bench/and.sp |
| R15 | fault and_rail_pulldown fails spec:and_charge_spread | not yet: lands with bench/and.sp |
| R16 | none needed: the row is gone from the specification | closed |
| C1 | ring bench holds the filter register's spacer until data arrives | not yet: lands with spfilter_1 and the block; listed in signoff/pending under block:function |
| C2 | ring bench with each operand's spacer delayed in turn | not yet: lands with the block; listed in signoff/pending under block:function |
| C3 | CI log times against the 60-minute limit; `make bench-char` | partly: `make test` took 161 s on 8 cores on 2026-12-19; `make bench-char` with two workers took 169 s for d3l22_1 and the four hd cells at both corners, at 1.7 s (tt) and 3.0 s (ss) of simulation for each 49-point sweep of d3l22_1. The whole library and the reset variants are not drawn yet, so the budget is not shown for them |
| C4 | `signoff run signoff/primitives.toml`: via_li1_met3, via_met1_met3 and via_met2_met3 (one and two cuts each), and array_via with all six stacks at one and two cuts, pass drc and lvs | shown |
