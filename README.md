# Selda

Selda is a D3L (dual-spacer dual-rail delay-insensitive) standard-cell library for the SkyWater SKY130
process (sky130A). Every cell is drawn by Tcl run inside Magic 8.3, abuts sky130_fd_sc_hd in any flip, uses
the kit's tap cells, and is proved by the kit's DRC, LVS against a hand-written schematic, extraction and
ngspice. The design and its known faults are described in the plan and its design review; the record of
the review, with the test or run that covers each fault and its state, is doc/design_review.rst.

## 1. Use

Two commands build and check the library from a clone.

| command | what it does |
|---|---|
| `make` | draws every cell and test layout (mag, GDS, LEF, Magic's SPICE), writes the netlists that sign-off simulates, and characterises the library and the kit's hd neighbours at both corners |
| `make test` | runs `make`, routes the block (`make block`), the Tcl unit tests, the pytest suites (a worker a test file on every core), the free met1 share of each cell (`make met1free`) and the sign-off runs in order: primitives, hdref, d3l; the printed studies (`make study`, `make and-study`) are run by hand |

Two more commands follow a change of layout or circuit: `make lef` copies the rebuilt LEF into lef/, and
`make lib` copies the rebuilt Liberty into lib/ and regenerates the specify blocks of the Verilog models and
the datasheets from it. One cell at one corner is characterised by its own target, for example
`make build/char/tt_025C_1v80/d3l22_1.lib`.

The package is loaded into Magic with the sky130A tech file, and its commands can be typed at the prompt
or piped on standard input:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc selda.tcl
selda::fet n -type nfet_01v8 -w 0.36 -l 0.15 -nf 2 -shared drain
selda::fet p -type pfet_01v8_hvt -w 0.42 -l 0.15 -nf 3
selda::tap ntap -width 1.2 ; selda::ring ptap -around cellbox
selda::via li1 met2 -at {0 0} -cuts 2
selda::cell d3l34w22 -drive 1 ; selda::views d3l34w22
```

Each command returns a Tcl dict of what it drew (terminals as layer and rectangle in um, and for a FET its
model name). A bad argument stops the command with one line that names the argument, before anything is
painted. `selda::views CELL` writes build/mag, build/gds, build/lef and build/spice; nothing under build/
is committed. CELL may be the full name (d3l34w22_1) or the base name when one drive of it is drawn in the
session; where several are, the command names them and writes nothing.

## 2. Tools

The project needs the tools below, all on the machine's PATH, and the sky130A kit under `$PDK_ROOT`.

| tool | used for |
|---|---|
| Magic 8.3 | drawing, GDS, LEF and extraction |
| netgen, KLayout | LVS and the kit's DRC deck, through signoff |
| ngspice | benches and characterisation |
| Icarus Verilog | the truth table of each Verilog model, which char holds the Liberty function to, and the block's gate-level bench |
| OpenROAD-flow-scripts (under `$FLOW_HOME`), with OpenROAD and Yosys | the routed block |
| OpenSTA (sta) | reads the statetable Liberty in the tests of char/ |
| tclsh (Tcl 8.6) | the free met1 share of each cell's LEF (scripts/met1_free.tcl) |
| Python 3.11 with NumPy and pytest | char/ and its tests |
| signoff | the project's sign-off |

`signoff` judges what the project builds; the project configures it in signoff/primitives.toml,
signoff/hdref.toml and signoff/d3l.toml and writes no check of its own for what it judges. The last line of a run is its verdict.
Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, with its reason; CI prints that list and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## 3. Cells

The library holds the five cells of step 2, the central cells of the first release, and the first three
of step 3, d3l12_1, d3l23_1 and th33_1; xnor2_1 has been redrawn with split stacks. The other three of
step 3 and the three reset variants stand in signoff/pending, check by check. Each cell's figures are in its datasheet, cells/CELL/datasheet.md, beside
its nearest hd cell where the kit has one. The table gives the sites and areas of the run of `signoff run
signoff/d3l.toml` on 2026-12-20, and the free met1 share of each LEF (`make met1free`, 2026-12-20).

| cell | function | sites | area (um2) | free met1 (%) | nearest hd cell | its area (um2) |
|---|---|---|---|---|---|---|
| d3l22_1 | Y = A B | 6 | 7.507 | 55.6 | sky130_fd_sc_hd__and2_1 | 6.256 |
| th22_1 | C-element: Y = A B + Y (A + B) | 7 | 8.758 | 40.1 | sky130_fd_sc_hd__maj3_1, Y fed back to C | 10.010 |
| xnor2_1 | Y = !(A ^ B) | 8 | 10.010 | 52.5 | sky130_fd_sc_hd__xnor2_1 | 8.758 |
| d3l34_1 | Y = ABC + ABD + ACD + BCD | 11 | 13.763 | 23.3 | none (maj3_1 is the nearest threshold gate) | 10.010 |
| d3l34w22_1 | Y = AB + (A + B)(C + D) | 12 | 15.014 | 30.7 | none | - |
| d3l12_1 | Y = A + B | 6 | 7.507 | 100.0 | sky130_fd_sc_hd__or2_1 | 6.256 |
| d3l23_1 | Y = AB + AC + BC | 8 | 10.010 | 100.0 | sky130_fd_sc_hd__maj3_1 | 10.010 |
| th33_1 | C-element of three inputs | 9 | 11.261 | 100.0 | none (th22_1 is the library's two-input one) | - |

The free met1 share is the part of the six inner hd met1 tracks (y = 0.51 to 2.21 um, 0.34 um apart) at
which a met1 square of the minimum width, centred on the track, keeps the met1 spacing along x and y from
every met1 shape of the cell's LEF.
scripts/met1_free.tcl measures it, and its tests hold it to the kit's own cells: 100% for and2_1, or2_1,
maj3_1 and xnor2_1, which use li1 and poly alone, 65.9% for fa_1 and 80.1% for dfxtp_1. The router takes every
free stretch as a track, so a cell with a low share leaves less room for the nets above it. Three step-2 cells
are under 50%, because each was drawn with one net or more on met1 where li1 could not cross a strap:
th22_1 takes yb from the reset stack to the set stack and the inverter's gate, and Y back to the feedback
gate, on met1; d3l34_1 runs x3, m and yb on met1 across its two islands; d3l34w22_1 runs A above the contact
row and yb below and above it on met1. xnor2_1 carries n1 and t on met1 (below). d3l12_1, d3l23_1 and
th33_1 keep every wire inside the cell on li1 and poly.

d3l22_1 is a NAND2 and an inverter. Its pull-down is split into two halves that share the NAND output yb:
VGND-B-A-yb through x1 and VGND-A-B-yb through x2, so that one inner node charges whichever input of a token
arrives first. The gates run B A B A along the diffusion: B's two gates are joined by a poly bridge over
the pull-up, A's by li1 over B's second gate, and yb, boxed in by A's strap, reaches the pull-up and the
inverter's gate on met1. Each input then drives one stack finger next to yb and one next to VGND, and one
pull-up. The cell keeps 6 sites, one more than and2_1.

`make study` runs the order study of every D3L gate of two or three inputs, and of xnor2_1, through `python3 -m digest
order`. bench/study/order.py writes one deck a cell (bench/study/CELL_order.sp): each data value between an
all-zero and an all-one spacer, reached with the inputs in every order of arrival, each 50 ps after the one
before, and the supply charge of each window. The figure is order_diff_max_fc, the largest difference between
orders in any window. For d3l22_1 it was 0.091 fC at tt and 0.070 fC at ss (`make study`, 2026-12-20, the
same charges as the two-order deck gave on 2026-12-19); the layout drawn before, with B next to VGND in both
halves, gave 1.228 fC and 0.770 fC, when both inputs fall. The study is printed, not gated.

The table below compares d3l22_1 with and2_1 at an input transition of 122 ps and a load of 8.9 fF. The
figures come from the committed Liberty, which `make lib` made on 2026-12-20 and CI rebuilds in every
run. Delay and energy are from A, and leakage is the mean over the input states.

| figure | d3l22_1 tt | and2_1 tt | d3l22_1 ss | and2_1 ss |
|---|---|---|---|---|
| delay, Y rising (ps) | 150 | 187 | 246 | 279 |
| delay, Y falling (ps) | 222 | 202 | 330 | 298 |
| internal energy, rise plus fall (fJ) | 20.1 | 19.5 | 16.3 | 16.0 |
| leakage (pW) | 4.17 | 4.14 | 7.26 | 7.45 |
| input capacitance A / B (fF) | 2.33 / 2.37 | 1.63 / 1.61 | 2.20 / 2.25 | 1.58 / 1.56 |

The split costs the fall: a falling output waits for the finger next to VGND, so A's fall delay rose from
199 to 222 ps at tt (B's was 230 and is now 220), and A's energy from 17.3 to 20.1 fJ, while B's fell from
20.7 to 20.0 fJ. A's and B's input capacitances are now 1.9% apart at tt and 2.0% at ss (they were 19%).

th22_1 is a static C-element: Y rises when A and B are both 1, falls when both are 0 and holds otherwise.
A reset network (A or B, then A and B in series or the feedback device gated by Y) pulls the inner node yb
down, its dual pulls it up, and an inverter drives Y. The feedback devices make each held state a DC
operating point rather than charge on a floating node. Both networks follow one order of gates along their
diffusions, so the five gates run straight through both rows. The inner nodes m and mp are joined by li1
under the reset stack and over the set stack, B's gates by a poly bridge over the feedback gate, and yb and
the feedback from Y cross the stacks on met1. The set stack's pfets are 0.6 um wide: at 0.42 um, Y fell in
469 ps at tt (maj3_1: 436 ps); at 0.6 um it falls in 378 ps, for 0.4 fF more on each input.

The table below compares th22_1 with maj3_1, whose output fed back to C is hd's usual stand-in for a
C-element, at the same point and from the committed Liberty (`make lib`, 2026-12-20). Delays and energy are
from A; th22_1's arcs are measured from the held state that each arc's condition allows.

| figure | th22_1 tt | maj3_1 tt | th22_1 ss | maj3_1 ss |
|---|---|---|---|---|
| delay, Y rising (ps) | 241 | 221 | 439 | 348 |
| delay, Y falling (ps) | 378 | 436 | 567 | 722 |
| internal energy, rise plus fall (fJ) | 34.5 | 28.1 | 27.2 | 22.7 |
| leakage, mean over states (pW) | 3.65 | 6.12 | 7.98 | 10.3 |
| input capacitance A / B (fF) | 2.72 / 2.92 | 2.94 / 2.96 | 2.59 / 2.78 | 2.86 / 2.87 |

bench/hold_th22.sp proves the feedback: for each input vector that must hold (01 and 10), each copy of
th22_1 starts from a .nodeset of one held level and ngspice finds its DC operating point. The least held
level as a share of its rail (static_hold_worst_frac, bound 0.90) is 1 at tt and at ss on the extracted
netlist. A 1 us transient from each held state at tt (tests/test_hold_th22.py) lands within 1% of the .op
value. The fault tests/faults/th22_no_feedback.patch removes the feedback devices from the recipe and the CDL
together; LVS still passes and the figure falls to -1.7e-5 at ss and 2.9e-6 at tt, so
signoff's faults check finds it (`signoff run signoff/d3l.toml`, 2026-12-19).

xnor2_1 is the completion gate: a NAND2 of A and B drives n1, and an OAI21 gives Y = !((A + B) n1). Each
series stack is split into two halves of opposite input order, so that its inner node charges whichever
input of a token arrives first: the NAND pulls n1 down through VGND-A-s1-B-n1 and VGND-B-s2-A-n1, and the OAI
pulls Y up through VPWR-A-u1-B-Y and VPWR-B-u2-A-Y. Both rows carry the gates N B A B A B A (N is n1's
gate), each one straight column. B's three gates are bridged over the pull-ups and A's three are joined by
li1 along the contact row; Y runs on li1 from the left edge over the contact row to the pull-up's middle
column. n1 climbs on met1 from the NAND's pull-down column, which sits between the two VGND columns, to a li1
run under the pull-ups and over Y's run to N's contact, and t joins the two ends of the pull-down on met1
along the bottom. Drawn first with n1's met1 along the contact row, the cell passed every sign-off check,
but the met1 covered B's pad and `make block` stopped at global routing with no access point for B
(DRT-0073). The nfets are 0.65 um, N's pfet 0.85 um, the OAI's pull-up halves 0.57 um and the NAND's
pull-ups 0.90 um, so the pull-up diffusion steps twice.

Seven gates a row with four contacted inner columns need about 3.4 um of diffusion and edge clearance, so
the cell takes 8 sites, one more than the kit's xnor2_1. The table compares it with the kit's cell and with
the xnor2_1 it replaces (7 sites, one series stack each, n 0.42 to 0.6 um, p 0.6 um), at 122 ps and 8.9 fF
(`make lib`, 2026-12-20). Each input has a positive- and a negative-unate arc, each under its condition;
the rows give A's.

| figure | xnor2_1 tt | hd xnor2_1 tt | replaced tt | xnor2_1 ss | hd xnor2_1 ss | replaced ss |
|---|---|---|---|---|---|---|
| delay, Y rising when !B (ps) | 248 | 267 | 361 | 358 | 372 | 523 |
| delay, Y falling when !B (ps) | 122 | 119 | 145 | 186 | 180 | 243 |
| delay, Y rising when B (ps) | 166 | 175 | 223 | 241 | 256 | 333 |
| delay, Y falling when B (ps) | 202 | 189 | 253 | 285 | 267 | 389 |
| internal energy when !B / when B (fJ) | 17.0 / 28.7 | 15.1 / 26.3 | 8.73 / 23.0 | 14.1 / 23.4 | 12.5 / 21.5 | 7.12 / 18.6 |
| leakage, mean over states (pW) | 4.35 | 3.65 | 3.37 | 15.8 | 11.4 | 8.19 |
| input capacitance A / B (fF) | 5.68 / 5.71 | 4.49 / 4.61 | 3.59 / 3.58 | 5.54 / 5.58 | 4.39 / 4.54 | 3.50 / 3.48 |

Every arc of both inputs is within 1.11x of the kit's at tt (B's fall when A, 202 against 182 ps) and
within 1.11x at ss; the replaced cell was 1.22 to 1.46x. The price is input capacitance, 23 to 27% above
the kit's and 58 to 60% above the replaced cell's, and 9 to 33% more energy than the kit's cell. A and B are within
0.7% of each other.

Its order study (`make study`, 2026-12-20) gives 0.093 fC at tt and 0.091 fC at ss on the extracted cell,
and 0.014 and 0.009 fC on its schematic. The replaced cell's schematic (bench/study/xnor2_old.cdl) gives 0.976 and
0.810 fC, and its extracted layout gave 0.952 and 0.726 fC (a run of `python3 -m digest order` on the
layout of commit 72456ae, 2026-12-20), when both inputs fall after data 11 or rise after the all-one
spacer.

th33_1 is the C-element of three inputs, built as th22_1 is: a reset network of (A | B | C) in series with
(C B A in series | the feedback nfet gated by Y) pulls yb down, its dual in pfets pulls it up, and an
inverter drives Y. Both rows carry the gates I A F A B C C B (I the inverter's, F the feedback's), one
straight column each, an order in which no input's two gates straddle another input's: A's gates are
bridged over F, B's over C's two, and C's are joined by a poly strip across m between them. Each row has
one li1 track below and one above its contacts, and yb crosses between the rows on a li1 riser, so the
cell has no met1 inside. Eight gate columns with five contacted inner columns need about 3.76 um with the
edge clearance, so the cell takes 9 sites (11.261 um2), 1.125x maj3_1's 8; the aim was maj3_1's area. The
stack nfets are 0.45 um, so that the contacts clear the li1 tracks, and the pfets 0.64 um, under the
bridges; the inverter is th22_1's. The table compares it with th22_1 at 122 ps and 8.9 fF (`make lib`,
2026-12-20); delay and energy are from A, each arc measured from the held state its condition allows.

| figure | th33_1 tt | th22_1 tt | th33_1 ss | th22_1 ss |
|---|---|---|---|---|
| delay, Y rising (ps) | 282 | 241 | 451 | 439 |
| delay, Y falling (ps) | 453 | 378 | 701 | 567 |
| worst delay over A, B, C, rising / falling (ps) | 284 / 498 | - | 466 / 771 | - |
| internal energy, rise plus fall (fJ) | 34.8 | 34.5 | 28.1 | 27.2 |
| leakage, mean over states (pW) | 3.54 | 3.65 | 8.59 | 7.98 |
| input capacitance A / B / C (fF) | 3.43 / 3.40 / 3.06 | 2.72 / 2.92 / - | 3.34 / 3.32 / 2.97 | 2.59 / 2.78 / - |

The fall is the slow edge, because yb is pulled up through four pfets in line (one parallel, three in
series), each held to 0.64 um by the bridges. C's two gates share one strip and contact where A's and B's
are bridged, and C's pin carries 11% less than A's.

bench/hold_core.sp, written by bench/hold_core.py, proves th33_1's feedback as hold_th22.sp does th22_1's:
a copy of the cell at each of its six holding vectors in each held state, each started from a .nodeset of
its output, and the least held share of its rail at the DC operating point (static_hold_worst_frac, bound
0.90). In `signoff run signoff/d3l.toml` on 2026-12-20 it was 1 at tt and ss on the extracted netlist. A
1 us transient from each held state at tt lands within 1% of the .op value (tests/test_hold_core.py). The
fault tests/faults/th33_no_feedback.patch, a project fault in signoff/d3l.toml, removes both feedback
devices from the recipe and the CDL; LVS still passes and the figure falls to -1.8e-5 at ss and 4.1e-8 at
tt, so signoff's faults check finds it (`signoff run signoff/d3l.toml`, 2026-12-20). The faulted layout
also breaks difftap.3 and licon.5c where the diffusion is cut; only its extracted netlist is judged.

d3lreg_1 is the register bit: two C-elements, Q0 of D0 and KI and Q1 of D1 and KI, each th22_1's circuit
with its widths, and KO = XNOR(Q0, Q1) from xnor2_1's split stacks. A rail passes a rising wave (all-zero
spacer, data, all-one spacer) while KI is high and a falling wave while KI is low, and holds while its D and
KI disagree. Its statetable has two nodes ("D0 D1 KI", "IQ0 IQ1"), Q0 and Q1 are the nodes and KO is a
function of them. The rows carry the XNOR (N Q1 Q0 Q1 Q0 Q1 Q0, KO on li1 at the left edge), one diffusion
break, and then the two bits mirrored about a shared rail column (yb0 KI Q0 KI D0 D0 | D1 D1 KI Q1 KI yb1),
with one poly bridge over the pull-ups joining KI's four gates. On met1 are the XNOR's n1, each yb from its
riser to its output gate, and Q1's run to the XNOR (part of Q1's pin), which leaves 54.6% of the six inner
tracks free. Each row has four nodes of odd degree, so one break cannot be avoided, and with straight
columns it falls between the XNOR and the bits, which puts Q0 and Q1 at opposite ends. The cell takes 21
sites (26.275 um2) against 22 (27.528 um2) for two th22_1 and an xnor2_1 placed apart; the aim was 20.

The reset variants replace each output inverter by a two-input gate, so that RST (active high) forces the
output while the C-element's feedback, still gated by the output, makes its inner node follow the inputs
without contention: d3lreg_r0_1 puts NOR(yb, RST) on both rails (RST's pfet next to VPWR, 1.0 um pfets, the
most the row allows), which forces the all-zero spacer, and on release each rail takes D KI, the
statetable's next state from 0. d3lreg_rd0_1 forces DATA0 (Q0 = 1, Q1 = 0): rail 1 as in d3lreg_r0_1, and
rail 0 NAND(yb0, RSTB) with RSTB from an inverter in the cell, so that on release rail 0 takes D0 | KI, the
next state from 1. They take 23 and 25 sites. The table gives the register's figures at 122 ps and 8.9 fF
(`make lib`, 2026-12-20); each arc's delay is that of its slowest held state, and each energy that of
the slowest held state of the costliest condition, rise plus fall.

| figure | d3lreg_1 tt | d3lreg_r0_1 tt | d3lreg_rd0_1 tt | d3lreg_1 ss | d3lreg_r0_1 ss | d3lreg_rd0_1 ss |
|---|---|---|---|---|---|---|
| area (um2), sites | 26.275, 21 | 28.778, 23 | 31.280, 25 | | | |
| D0 to Q0, rise / fall (ps) | 282 / 407 | 426 / 420 | 290 / 451 | 494 / 608 | 705 / 629 | 509 / 686 |
| KI to Q0, rise / fall (ps) | 282 / 384 | 425 / 396 | 289 / 427 | 488 / 573 | 696 / 591 | 501 / 648 |
| KI to Q1, rise (ps) | 292 | 445 | 453 | 501 | 717 | 731 |
| D0 to KO, slowest (ps) | 658 | 672 | 723 | 1000 | 1020 | 1120 |
| RST to Q0 / Q1, forcing (ps) | | 116 / 122 | 229 / 123 | | 159 / 167 | 318 / 169 |
| internal energy D0 to Q0 / to KO (fJ) | 46.8 / 94.5 | 48.9 / 97.0 | 48.8 / 97.2 | 37.4 / 75.0 | 39.1 / 76.9 | 38.9 / 77.0 |
| leakage, mean (pW) | 11.5 | 9.97 | 13.6 | 31.2 | 34.1 | 38.8 |
| input capacitance D0 / KI / RST (fF) | 2.70 / 6.15 / - | 2.73 / 6.47 / 5.81 | 2.77 / 6.49 / 4.68 | 2.56 / 5.88 / - | 2.60 / 6.21 / 5.72 | 2.63 / 6.22 / 4.58 |

A rail rises through the NOR's two series pfets in d3lreg_r0_1 and rail 1 of d3lreg_rd0_1, which makes
those rises about 1.5 times d3lreg_1's. KO follows a rail through the XNOR, so its arcs are a rail's delay
and the XNOR's. Where Q and KO switch on one input edge, each output's arc holds the whole event's
internal energy (the supplies' energy less half the C V^2 of every load that switched), as signoff's
arcs check measures it, so a power tool that adds both arcs counts that event twice.

bench/hold_core.sp holds each register rail at each holding vector (16 copies a cell, each held rail's
level and the other rail's) and bench/vectors_core.sp reads each held rail on the 3-cube walk, as for
th33_1. The fault tests/faults/d3lreg_no_feedback.patch removes rail 0's feedback devices (XMN03, XMP03)
from d3lreg_1's recipe and CDL; LVS still matches (36 devices) and static_hold_core falls to 2.9e-6 at tt
and 2.0e-7 at ss on six of d3lreg_1's Q0 states, which signoff's faults check catches (a run of the check
on 2026-12-20). The faulted layout breaks difftap.3 where the diffusion is cut, and only its extracted
netlist is judged.

d3l34_1 is a threshold gate, three of four: a static complex gate and an inverter. Its pull-down holds
A B (C | D) beside C D (A | B), and its pull-up is the dual, (C | D | A B) in series with (A | B | D C). Each
input drives two nfets of 0.36 um and two pfets of 0.60 um, so that the four see equal gate area. No single
diffusion path through this pull-down ends on VGND, so both rows are split into two islands. A's and C's
gates are bridged over the pull-up, B's and D's two gates sit side by side and are joined by a poly bar
across the contact row, and the inner nodes x3 and m and the output yb of the complex gate run on met1. The
cell takes 11 sites. The kit has no threshold gate of four inputs, so the table compares it with maj3_1,
the kit's three-input majority, at 122 ps and 8.9 fF (`make lib`, 2026-12-20). The rows give A's arc,
the slowest of its side states.

| figure | d3l34_1 tt | maj3_1 tt | d3l34_1 ss | maj3_1 ss |
|---|---|---|---|---|
| delay, Y rising (ps) | 310 | 221 | 638 | 348 |
| delay, Y falling (ps) | 551 | 436 | 830 | 722 |
| internal energy, rise plus fall (fJ) | 38.8 | 28.1 | 30.5 | 22.7 |
| leakage, mean over states (pW) | 3.97 | 6.12 | 11.5 | 10.3 |
| input capacitance A / B / C / D (fF) | 3.16 / 2.73 / 3.22 / 2.92 | 2.94 / 2.96 / - / - | 3.03 / 2.60 / 3.07 / 2.77 | 2.86 / 2.87 / - / - |

Both networks are three devices deep at minimum width, so each edge is slower than maj3_1's by 26% (fall)
to 40% (rise) at tt. The gate areas are equal; the pin capacitances range from 2.73 to 3.22 fF at tt
because the wiring of each input differs (A's and C's bridges, and B's and D's bars).

d3l34w22_1 is the Z0 gate of the dual-rail AND: Y = AB + (A + B)(C + D), A and B weighing two. Its circuit is
the AND study's winner (below), bench/study/d3l34w22_staggered.cdl: the AB pull-down in two halves,
VGND-B-A-yb through x1 and yb-B-A-VGND through x2, as d3l22_1 splits its stack; (C | D) from VGND to m and
(A | B) from m to yb; the pull-up in the same AB halves beside the product terms VPWR-D-A-C-yb and
yb-D-B-C-VPWR, which keep the weighted input between C and D. Ten gate positions run straight through both
rows except two that serve the pull-up only; D's gates and B's three are bridged over the pull-up, C's are
joined by li1 across the contact row, and A's three by li1 and a met1 run above the contact row. Four gate
pitches are 0.50 um instead of 0.42 um so that both neighbours can carry a contact (selda::fet -extra). The
product-term pfets are 0.64 um and the AB halves' 0.42 um: with every pfet at 0.42 um the output fell in
766 ps at tt, three pfets in series pulling yb up; at 0.64 um it falls in 563 ps, and the AB halves, which
conduct only when A and B are both low, keep 0.42 um. The cell takes 12 sites. At 122 ps and 8.9 fF
(`make lib`, 2026-12-20):

| figure | d3l34w22_1 tt | d3l34w22_1 ss |
|---|---|---|
| delay from A, Y rising (ps) | 256 | 478 |
| delay from A, Y falling (ps) | 563 | 882 |
| internal energy from A, rise plus fall (fJ) | 38.6 | 31.2 |
| leakage, mean over states (pW) | 6.80 | 13.0 |
| input capacitance A / B / C / D (fF) | 5.42 / 4.37 / 2.58 / 2.48 | 5.20 / 4.16 / 2.51 / 2.42 |

A and B each drive six gates against three for C and D. A's pin carries 1.05 fF more than B's, which drives
as many gates, from its met1 run and its extra pad.

The fault tests/faults/d3l34w22_weight_swap.patch swaps the weighted A with the unweighted C in the recipe
(pin labels) and the CDL together; LVS still passes and signoff's logic check finds the cell computing
CB + (C + B)(A + D) (`signoff run signoff/d3l.toml`, 2026-12-20).

d3l12_1 is the OR gate, the dual of d3l22_1: a NOR2 and an inverter. Its series pull-up is split into two
halves that share yb, VPWR-A-B-yb through p1 and VPWR-B-A-yb through p2, and A and B pull yb down in
parallel. The pull-up gates run A B A B; A's two gates are bridged over the pull-up, and B's are joined by a
poly bar in the contact row that passes under the end of A's second gate, which stops above the row. With
both inputs joined in poly, yb runs on li1 from its pull-up column over that gate to both nfets and the
inverter's gate, and the cell has no met1 inside. A's bridge is 0.305 um tall rather than 0.15 um, so that A
carries as much capacitance as B, which yb couples into through the bar. The inverter's nfet is 0.45 um:
the split pull-up already pulls yb up faster than or2_1's series pair, and the smaller gate on yb speeds the
output's rise. The table compares it with or2_1 at 122 ps and 8.9 fF, from the committed Liberty (`make
lib`, 2026-12-20); delay and energy are from A.

| figure | d3l12_1 tt | or2_1 tt | d3l12_1 ss | or2_1 ss |
|---|---|---|---|---|
| delay, Y rising (ps) | 160 | 167 | 249 | 239 |
| delay, Y falling (ps) | 220 | 307 | 348 | 497 |
| internal energy, rise plus fall (fJ) | 18.7 | 20.9 | 15.2 | 16.9 |
| leakage, mean over states (pW) | 4.90 | 2.93 | 5.69 | 8.29 |
| input capacitance A / B (fF) | 2.14 / 2.17 | 1.62 / 1.61 | 2.05 / 2.08 | 1.57 / 1.57 |

At tt its rise is 0.96 to 0.99x or2_1's and its fall 0.72 to 0.76x; at ss the rise is 1.04x (B: 1.08x). Its order
study gives 0.111 fC at tt and 0.102 fC at ss (`make study`, 2026-12-20), when the data value 00 follows the
all-one spacer.

d3l23_1 is the majority gate, a static complex gate and an inverter. Its circuit was chosen on schematics by
the order study, which takes every data value with the three inputs in each of their six orders of arrival.
The winner holds three product terms, VGND-A-B-yb, VGND-B-C-yb and VGND-C-A-yb, and the same pull-up in
pfets, so that each input sits once next to the rail and once next to yb, and renaming A B C to B C A maps
the cell onto itself. maj3_1's terms put A next to the rail twice and B next to the output twice. The
table gives the schematics at minimum widths and the drawn cell, extracted, at tt (`make study`,
2026-12-20); the rejected schematics stay in bench/study/.

| circuit | devices | order_diff_max_fc (fC) | where |
|---|---|---|---|
| cyclic (drawn as d3l23_1, extracted) | 14 | 0.549 | 101, all-zero spacer to data, C before A |
| cyclic, schematic | 14 | 0.437 | 010, data to all-one spacer |
| cyclicrev (the pull-up in the other cyclic order) | 14 | 0.433 | 010, data to all-one spacer |
| split (each term in two halves of opposite order) | 26 | 0.293 | 001, data to all-one spacer |
| mirrorsplit (the mirror with its A B stack and its C branch each in two halves) | 22 | 0.662 | 011, data to all-zero spacer |
| mirrorab (the mirror with its A B stack split) | 16 | 0.676 | 100, data to all-one spacer |
| mirror, (A B) or (C (A or B)) | 12 | 0.986 | 000, data to all-one spacer |
| terms, one series pair a term as in maj3_1 (A next to the rail twice) | 14 | 1.596 | 111, all-zero spacer to data |

No circuit meets the aim of 0.2 fC. Where one input stays still, the other two arrive 50 or 100 ps apart
depending on the order, and a majority gate switches on the deciding input, so the inner node behind the
other one charges or not with that gap: the split circuit, order-balanced by construction, still shows
0.293 fC. A run of the same deck with only the switching inputs taking places, always 50 ps apart (at tt, not
a make target), gave 0.0006 fC for split, 0.342 for cyclic, 0.322 for cyclicrev, 0.986 for mirror and 1.596
for terms, the same ranking among the circuits that fit maj3_1's 8 sites. The split circuit needs about 13
gate columns, so cyclic was drawn. Extracted, it gives 0.549 fC at tt and 0.439 fC at ss, at the same
vector at both corners; equalising the extracted inner nodes or the input-to-yb couplings in the netlist
left it between 0.53 and 0.59 fC (a run on edited netlists, 2026-12-20, not kept).

The cell is drawn right to left from the schematic, so that the inverter shares the rail column at the
right edge; both rows carry the gates C B C A B A. C's gates are bridged over the pull-up, and so are A's,
whose span does not overlap C's; B's gates, inside both spans, are joined by li1 along the contact row. yb
runs on li1 under the contact row to the n columns and over it to the p columns, and both runs end on a
riser that holds the inverter's gate contact, so the cell has no met1 inside. The rail and output contacts
are drawn in the recipe with li1 enclosing them along x, which leaves yb's runs 0.17 um from them. The gate
pitch is 0.36 um over an uncontacted node, 0.42 um over a contact and 0.50 um between two gate contacts, and
the cell takes 8 sites, as maj3_1 does. The C bridge (0.29 um) and the A bridge (0.19 um) are taller than
the minimum, and yb's runs step onto their own row's contacts away from B's strap, to bring the three pin
capacitances within 1.2% of each other; drawn at the minimum, B's was 6.1% above C's. At 122 ps and 8.9 fF
(`make lib`, 2026-12-20), with delay and energy from A and the worst of the three inputs beside it:

| figure | d3l23_1 tt | maj3_1 tt | d3l23_1 ss | maj3_1 ss |
|---|---|---|---|---|
| delay, Y rising (ps) | 217 | 221 | 383 | 348 |
| delay, Y falling (ps) | 403 | 436 | 666 | 722 |
| worst delay over A, B, C, rising / falling (ps) | 217 / 406 | 226 / 442 | 384 / 672 | 350 / 733 |
| internal energy, rise plus fall (fJ) | 26.1 | 28.1 | 20.9 | 22.7 |
| leakage, mean over states (pW) | 6.11 | 6.12 | 10.7 | 10.3 |
| input capacitance A / B / C (fF) | 3.03 / 3.05 / 3.02 | 2.95 / 2.99 / 3.52 | 2.88 / 2.90 / 2.87 | 2.86 / 2.89 / 3.42 |

At ss the worst rise is 1.10x maj3_1's; the fall is faster at both corners.

bench/vectors_central.sp drives d3l22_1, th22_1 and xnor2_1 together through the walk 00 01 11 10 00 10 11
01 00, which enters every input vector from each of its neighbours, and th22_1's holding vectors from both
held states, with 5 ns steps. Beside them, d3l34_1 and d3l34w22_1 share four inputs that take each of the 64
directed edges of the 4-cube once, so that each gate is read at every vector where its output is 0, entered
from each of its four neighbours (45 levels for d3l34_1, 25 for d3l34w22_1). The deck is written by
bench/vectors_central.py, and its test fails when the two differ. In `signoff run signoff/d3l.toml` on
2026-12-20, at tt and ss on the extracted netlists, the highest output of a D3L gate once its inputs are
below threshold was 3.6e-7 of vdd at tt and 2.8e-7 at ss (release_worst_frac, bound 0.10), and th22_1's
held output was at its rail (hold_worst_frac 1, bound 0.90). A .op at each vector whose level is read agrees with the
transient within 1% of vdd at tt (tests/test_vectors_central.py).

bench/vectors_core.sp, written by bench/vectors_core.py, does the same for step 3: d3l12_1 walks the square,
and beside it d3l23_1, th33_1 and the three register cells walk a circuit of the 24 directed edges of the
3-cube on their own inputs, so that d3l23_1 is read at each of its four vectors with Y = 0 from each of its
three neighbours (3 levels for d3l12_1, 13 for d3l23_1, each with the start), th33_1 at each of its six
holding vectors in both held states (18 levels named by the vector each came from), and each register
bit (D0 D1 KI, RST low) wherever a rail holds because its D and KI disagree (72 levels, named by cell,
vector, rail and origin). Both generators share bench/vectors.py. In `signoff
run signoff/d3l.toml` on 2026-12-20 the highest release was 2.8e-7 of vdd at tt and 1.2e-7 at ss
(release_core, bound 0.10), and th33_1's least held level was 1 at both (hold_core, bound 0.90).
tests/test_vectors_core.py holds the walks, the outputs' functions and th33_1's held states, their
flatness and a .op at each read release to the transient, as for the step-2 bench.

The dual-rail AND of the D3L paper (Z1 = d3l22_1, Z0 = d3l34w22, three xnor2_1 and th33_1) is the study
that chose d3l34w22_1's circuit before it was drawn. `make and-study` runs bench/study/and_study.sp through
`python3 -m digest and-study` with each candidate schematic under bench/study/ and the drawn d3l34w22_1,
beside the extracted d3l22_1, xnor2_1 and th33_1. Each token is the supply charge from its data edge to the
next data edge; the deck runs the dual-spacer sequence (a parity shift between two de Bruijn passes) and
the all-zero-spacer sequence in one transient. The table gives spread_fc, the largest difference in charge
between data values at each spacer parity (p0 / p1), and the null spread of the all-zero-spacer sequence
(`make and-study`, 2026-12-20, with the split-stack xnor2_1 and th33_1 as drawn).

| d3l34w22 candidate | tt p0 / p1 (fC) | ss p0 / p1 (fC) | null, tt (fC) |
|---|---|---|---|
| stacks (one series stack a product term) | 1.89 / 1.82 | 1.62 / 1.65 | 1.61 |
| split (A B stack split as in d3l22_1) | 2.33 / 1.45 | 2.04 / 1.33 | 2.89 |
| minimum (split, minimum widths, C and D next to yb) | 1.25 / 1.84 | 1.10 / 1.44 | 1.43 |
| terms | 2.92 / 1.90 | 2.46 / 1.54 | 4.70 |
| termsvp | 1.77 / 1.14 | 1.60 / 0.88 | 1.49 |
| halfpairs | 0.30 / 1.51 | 0.55 / 1.22 | 1.70 |
| cdsupply | 2.58 / 1.55 | 2.30 / 1.21 | 2.52 |
| staggered | 0.78 / 1.14 | 1.00 / 0.80 | 1.68 |
| d3l34w22_1, drawn and extracted | 1.71 / 1.14 | 1.89 / 0.85 | 9.04 |

Every candidate now meets the specification's 3.0 fC at both parities and corners. The AND with the drawn
cells spreads 1.71 / 1.14 fC at tt and 1.89 / 0.85 fC at ss, against the aim of 1.0 fC, with a mean charge
of 112 fC a token at tt and 100 fC at ss. d3l34w22_1 on its own supply spreads 2.46 / 1.30 fC at tt, more
than the whole AND at p0. With all-zero spacers only, the drawn d3l34w22_1 spreads 9.04 fC at tt (8.25 at
ss), where its schematic, staggered, spreads 1.68 fC; the null figure is printed, not gated.

Before xnor2_1 was redrawn, the same study (`make and-study`, 2026-12-19 and 2026-12-20) found no candidate
under 3.0 fC beside the old xnor2_1 (the drawn d3l34w22_1 gave 1.52 / 5.53 fC at tt), because its NAND stack
charged its inner node for one input order only: the rest of the AND alone spread 4.28 fC (p0) and 6.92 fC
(p1), and 1.30 and 1.01 fC with a split-stack xnor2 schematic (a run of the deck with d3l34w22 left out,
2026-12-19). d3l34w22_staggered (the A B stack split in two halves, (A | B) next to yb over (C | D), and the
pull-up's weighted inputs between C and D) was chosen then, at 1.02 / 0.87 fC at tt with that schematic
xnor2, and drawn as d3l34w22_1. Its product-term pfets are 0.64 um wide, for speed, where the schematic's
were 0.42 um; with every pfet at 0.42 um the extracted cell gave 1.29 / 0.67 fC at tt (a run of the same
deck on 2026-12-20, not kept as a make target). The charge digest is tested on synthetic traces with the
parity shift, against a 100 pF reservoir (0.2% at one token) and against a hand sum of C V (10%)
(tests/test_digest_charge.py).

bench/and.sp is the same deck with the drawn d3l34w22_1, run by signoff on the extracted cells as the row
and_charge_spread (bound 3.0 fC at the worst parity). Its control block writes and.raw in the run's folder
and calls `python3 -m digest and --raw and.raw`, which checks every phase's levels and edges and prints the
figures below, or nothing when a check fails; tests/test_digest_charge.py holds the bench to the study
deck line by line, apart from the cell's name, the raw file and that call. In `signoff run signoff/d3l.toml`
on 2026-12-20 it gave (fC):

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| q after the all-zero spacer, values 00 / 01 / 10 / 11 | 83.69 / 83.39 / 83.41 / 81.98 | 75.32 / 75.06 / 75.04 / 73.42 |
| q after the all-one spacer, values 00 / 01 / 10 / 11 | 141.65 / 141.81 / 141.15 / 140.67 | 126.64 / 126.57 / 125.88 / 125.79 |
| spread_fc, p0 / p1 | 1.71 / 1.14 | 1.89 / 0.85 |
| spread_pct | 2.06% | 2.53% |
| charge_mean_fc | 112.22 | 100.46 |
| null_spread_fc (all-zero spacers only) | 9.04 | 8.25 |

The row passes at both corners. The aim of 1.0 fC is missed by 0.71 fC (p0) and 0.14 fC (p1) at tt, and by
0.89 fC (p0) at ss, where p1 meets it. At p0 the value 11 draws least, 1.7 fC under 00 at tt; d3l34w22_1
read on its own supply spreads 2.46 / 1.30 fC at tt and 2.56 / 1.33 fC at ss (`make and-study`), more than
the whole AND, so its windows carry the spread and the other cells partly cancel it. R14's two checks run
on this deck at tt, token 2 (value 00 after the all-zero spacer), with a second AND fed from 100 pF: the
token's charge is 85.22 fC, 0.24% from the reservoir's and 7.0% from a hand sum of C V over the nodes that
rise, from the extracted capacitances (79.67 fC); the window taken from the spacer edge misses the hand sum
by more than 25% (tests/test_digest_charge.py, run on 2026-12-20). The fault tests/faults/and_rail_pulldown.patch widens the
VGND-B-A-yb half of d3l22_1's first-stage pull-down from 0.36 to 1.36 um by two more stacks of that half,
0.50 um wide, drawn between the stack and the inverter (the faulted cell takes 10 sites), in the recipe and
the CDL together. On extracted d3l22_1 netlists edited by hand, that half had to be 3.5 to 4 times as wide
to pass 3.0 fC (3x: 2.45 fC, 4x: 3.48 fC at tt; both halves at 0.65 um: 1.80 fC), more than one 6-site row
holds. Drawn and extracted, stacks of 0.42, 0.45, 0.50 and 0.55 um gave 2.73, 2.90, 3.17 and 3.45 fC at tt,
so 0.50 um is the smallest on that 0.05 um grid; at ss it gives 2.47 fC. signoff's faults check plants it
and finds and_charge_spread at 3.17 fC at tt (`signoff run signoff/d3l.toml`, 2026-12-20).

## 4. Step 1: the primitives

The test layouts under primitives/ are drawn only with selda's commands and proved by
`signoff run signoff/primitives.toml` at tt, ss and ff. Each FET layout carries its own body tap. The tap and
ring layouts tie the body of one FET, and each via stack sits between two resistor arms, so that LVS proves
that the stack joins its two layers. Inner source columns of the shared-diffusion FETs carry two fingers' current
and get two contact columns from selda::fet by default; the layouts are drawn with the defaults.

| layouts | count |
|---|---|
| FETs, n and p: nf 1, and nf 2 to 4 shared and split | 14 |
| tap strips and rings, n and p | 4 |
| via stacks li1-met1, li1-met2, met1-met2 (two cuts) | 3 |
| via stacks li1-met3, met1-met3, met2-met3 (one and two cuts) | 3 |
| arrays of FETs (n, p), taps and rings, and vias | 4 |

The bench bench/fets.sp compares each FET layout's on-current at |Vgs| = |Vds| = vdd with bare kit
devices of the same W, L and finger count. The specification asks a least ratio of 0.90. The run of
`signoff run signoff/primitives.toml` on 2026-12-19 gave 0.930 at tt, 0.946 at ss and 0.918 at ff, the
least each time from a shared-diffusion layout.

## 5. Characterisation

char/ is the characteriser: Python that drives ngspice and reads its output. It characterises the netlist
that `signoff extract` writes (build/extracted/CELL.spice), with the kit's models from libs.tech/combined,
at the two corners of the specification, tt_025C_1v80 and ss_100C_1v60. Pins come from the cell's Verilog,
and the Liberty function given in cells/CELL/char.toml must match the truth table that Icarus Verilog
simulates from it. One ngspice process serves one cell at one corner: it loads the models once, measures
leakage in every input state, and then runs each input of each side state through a rise and a fall.
Eight copies of the cell share one transient, each with its own input source, load and supply, so that a
batch of points with like steps and lengths costs one transient. An event that switches an output is
given a window for the point's load, and one that switches none the window at the least load. A point
whose outputs have not settled to 0.5% of vdd where they must (before and after each measured edge,
after each switching event, at the end) is run again with every window doubled, at most twice.

A table entry is the slowest side state's, so only the slowest needs the whole grid. Each side state is
run first at five probes: the named point (slew 122 ps, load 8.9 fF) and the ends of the grid's row and
column through it. For each arc the side state slowest at the named point is then swept over all 49
points, with any other state that is slower than it by more than 3% at another probe. A combinational
arc's energy adds the state whose rise and fall draw the most, where it draws over 5% more than the
slowest. A state that is the only one of some arc is swept whole at once. An input's energy where no
output switches is the mean of its quiet states at the named slew, moved over the slews as the quiet
state nearest that mean moves. signoff's arcs check judges the pick at its own grid points. The probes
do not reach the corners of the grid, so a turn in the order of two states there alone goes unseen
(tests/test_char_cut.py keeps that case as a listed miss).

Each edge's energy is what the supply delivers from that edge to the next, and the last edge's runs on
for 1 ns after the longest window of its transient (energy_tail_ps), because inner nodes charged through
a conducting stack keep drawing current after the output has settled: cut at the output's window,
d3l34w22_1's energy from C was 26 fJ at the smallest grid point, against 35 to 39 fJ over full cycles in
ngspice. The tail was 3 ns until the register landed; in d3l34w22_1's decks the last 2 ns of it carried
0.2 fJ at most. A combinational arc's rise and fall energy come from one side state, the one whose rise
and fall draw the most together.

A cell with state carries a statetable in its char.toml (th22_1: inputs A B, node IQ, Y = IQ; d3lreg_1:
inputs D0 D1 KI, nodes IQ0 IQ1), which char holds to the Verilog model's UDPs from every held state and
input vector. Each edge of each input is measured from every held state, one edge a copy. The outputs that
show the nodes (Y, or Q0 and Q1) are held at the state's levels through 10 ohm switches while the inputs
sit at the state's vector, and the switches open 200 ps before the edge, so that the cell's own feedback
devices set its inner nodes; no initial condition names an inner node, and no walk is needed. A cell
whose nodes are not all outputs is walked to each state by single input moves instead. Leakage is taken in
every input state and held output after such a walk, with the state held for 2 ms (char/library.toml)
before it is measured; at 00 and 11 the held figure matches an operating point within 0.5%
(tests/test_char_state.py).

The grid, thresholds and run limits are in char/library.toml. The index grid is the kit's for hd cells of
drive 1 (7 slews by 7 loads), slews are taken between 20% and 80% and delays at 50%, and the input is a
straight ramp. The largest transient step is 10 ps, or a quarter of a percent of a point's window where
that is longer than 4 ns, and at most a quarter of the input ramp, so that the 10 ps slew is taken with
4 ps steps. tests/test_char_run.py holds both rules to 1 ps steps within 1 ps (d3l22_1's A at all 49
points, and xnor2_1's rise at the largest load, where the steps are 35 ps). ngspice solves with KLU, which
ran the register's decks 1.6 times as fast as its default solver with the same tables to 0.01%.

The three register cells take a grid of their own (char.toml): five of the kit's slews (10, 53, 122,
282 and 1500 ps) and five of its loads (0.5, 3.4, 8.9, 23 and 61 fF), so their max_capacitance is 61 fF.
Each has 54 or 104 edges from held states against 6 to 16 for the other cells, and on the kit's grid
they alone would have taken more CPU time than the rest of the library at both corners. Leakage is taken at a gmin of 1e-15 S, because ngspice's default of
1e-12 S on each node would add about 10 pW to a leakage of a few pW.

The kit's hd neighbours (and2_1, or2_1, maj3_1 and xnor2_1) are characterised by the same code from their
own layouts, extracted by signoff with C only, on the kit's own grid of each corner with a slew added between each pair.
signoff/hdref.toml holds them to the kit's tables. At tt the median error of delays and slews is 3.5%
against a limit of 10%. At ss the falls come out 15 to 21% faster than the kit's own ss_100C_1v60
tables, for a median of 10.7%. That corner is left out of the hdref sign-off and listed in
signoff/pending. Its Liberty is still built and feeds the datasheets.

`make bench-char` characterises every cell and the four hd cells at both corners and prints the time and
memory of each job (section 8).

## 6. The routed block

block/d3l_stage.v is the first form of the request's block: a registered dual-rail stage in which each of
the eleven cells drawn so far does register, logic or completion work. Each of the four input rail pairs
passes a register bit first (reg_a0 and reg_a1 are d3lreg_1, reg_b0 d3lreg_r0_1 and reg_b1 d3lreg_rd0_1,
rail 0 of each bit on the false rail), all on one KI from the port ki, with RST on the port rst and each
bit's KO on ko[3:0]. The bench drives ki as the register's KI generator will: 1 after the register has
taken the all-zero spacer, 0 after the all-one spacer. For two 2-bit operands a and b, read from the
registers, the stage gives the bitwise AND (d3l22_1 on the
true rails and d3l34w22_1 on the false rails, as in the dual-rail AND), the bitwise OR (the same gates with
the rails swapped), a vote that is 1 when three or more of the four input bits are 1 (d3l34_1 on the true
rails; on the false rails two or more of four, from d3l34w22_1, d3l22_1 and a d3l34w22_1 used as an OR), the
bitwise XOR, which is the key-add of the request's block, and the carry out of a + b. Each XOR rail is a
d3l12_1 over two d3l22_1 products of the rails (xor_t = a_t b_f + a_f b_t, xor_f = a_t b_t + a_f b_f), and the
carry is d3l23_1 on the true rails of a[1], b[1] and a[0] b[0] (the AND's true rail of bit 0), and d3l23_1
on their false rails, since the majority is self-dual. The four products of each XOR bit are not taken from
the AND and OR gates, so that each drives one gate input and they carry like loads. An xnor2_1 on every
rail pair, inputs and outputs, gives 1 on a spacer and 0 on data, and a tree of four th33_1 and three
th22_1 merges the twelve into done, which rises once every pair is a spacer and falls once every pair holds data. Every output
reaches a port, so the floorplan removes nothing.

An XOR rail, like vote_f, rises to the all-one spacer with the first of its two products and, leaving it,
stays 1 while one product falls, so done does not wait for those inner edges: each must settle within one
handshake, which the bench's 10 ns steps allow.

`make block` runs ORFS on the sky130hd platform with no synthesis (SYNTH_NETLIST_FILES), the library's LEF,
Liberty (tt) and GDS beside the kit's, and the kit's tap and fill cells (block/config.mk). Nothing may change
the netlist: ports are not buffered (DONT_BUFFER_PORTS), there is no repair after global routing
(SKIP_INCREMENTAL_REPAIR), no antenna diode is inserted (SKIP_ANTENNA_REPAIR), every library cell has a
footprint of its own, so the resizer has no kit cell to swap in, and no instance is set dont_touch.
Signoff does not judge antennas, so the router's own antenna check after detailed routing must report no
net and no pin violation (on 2026-12-20 it found none). The recipe deletes the old results and ORFS's work
folder (build/block/work) first, fails when detailed routing leaves a violation or the antenna check finds
one or did not run, and runs block/check_block.tcl (OpenROAD) on
6_final.odb: every instance other than the kit's taps and fill must have the name, master and signal nets
it has in block/d3l_stage.v, every instance of the Verilog must be there, none may be left dont_touch, and
every signal net of two or more pins must carry a routed wire. Only then are 6_final.odb, .gds and .v
copied to build/block/. tests/test_block_check.py builds small databases in which the check must fail
(an extra kit buffer, an antenna diode, a swapped master, swapped inputs, a missing or renamed instance, a
dont_touch instance, an unrouted net, a missing or unreadable database or Verilog). With
DONT_BUFFER_PORTS, SKIP_INCREMENTAL_REPAIR and SKIP_ANTENNA_REPAIR taken out of block/config.mk, a run of
`make block` on 2026-12-20 stopped at the check on 19 instances not in the Verilog, the ports' kit
buffers (sky130_fd_sc_hd__clkdlybuf4s50_1 among them), and left no results. A second `make block` with nothing changed does nothing
(tests/test_block_make.py, which also plants a failed run, a run with routing violations and runs with
antenna violations or no antenna check, and finds no
results left).

The table gives the block as routed on 2026-12-20 (`make block`, build/block/work/logs).

| figure | value |
|---|---|
| die | 60 x 60 um (3600 um2) |
| core | 48.76 x 48.96 um (2387 um2) |
| cells | 49 library cells, 30 taps, 265 fill |
| standard-cell area | 593 um2, 25% of the core |
| wirelength after detailed routing | 1247 um (met1 333, met2 671, met3 243), 424 vias |
| detailed-routing violations | 48, 21, 20, 1, 1 and 0 in its six iterations |
| run time of the flow | 90 s |

block/d3l_stage_tb.v is a four-phase testbench in Icarus Verilog on the routed netlist with the cells'
models (`make block-bench`, part of `make test`). It holds rst high with every input rail and ki low,
raises ki before it lets rst go (D = KI = 0 would otherwise clear reg_b1's DATA0 at once), checks that ko
shows 1101 (three spacers and reg_b1's data), and then drives ki from the spacer the registers took last,
waiting for ko as well as for done. It plays 32 tokens: the 16 values of a and b twice, the
second pass shifted by one so that every value follows both kinds of spacer, with the spacers alternating
all-zero and all-one. The input pairs change one at a time, 10 ns apart, the last one a different pair
each time. For each token it waits for done to rise on the spacer and to fall on the data, with a
time-out counted in polls, checks the outputs against the function and that each pair holds one kind of
value, and counts one rise and one fall of done. It runs once with the models' delays and once with each
output pair's two gates slowed to 5 ns by an SDF file (block/slow/), since with the models' delays an
output pair left out of the completion tree would settle before done switched and go unseen. It checks the
XOR against a ^ b and the carry against bit 2 of a + b. On the routed netlist of 2026-12-20 it printed
`d3l_stage_tb: 32 tokens, 0 errors` in all nine runs. tests/test_block_bench.py plants crossed output rails
(of an OR and of an XOR bit), a wrong vote, a d3l23_1 fed a wrong input, an XOR product fed a wrong rail,
completion detectors that always see a spacer, cut branches of the tree, a th33_1 with its third input
tied to its second, and the vote, an XOR bit and the carry left out of completion, and the bench fails each; the faults of a pair left out are seen only with
that pair slowed, which shows that each SDF file takes effect. It also plants register faults: reg_a0's
KI tied high, reg_b0's KI tied low, reg_b1 swapped for the all-zero-spacer variant, reg_b1's RST cut and
reg_a1's rails crossed, each of which fails the bench. reg_b0's RST cut is not caught, because D = KI = 0
during reset clears that bit anyway; the case stays as a listed miss.

bench/pipeline_tb.v (`make pipeline`, and tests/test_pipeline.py) runs three register stages of 2-bit
words on the cells' models: d3lreg_rd0_1, whose reset value DATA0 is the first token, then d3lreg_r0_1,
then d3lreg_1, with word completion from th22_1, ps behavioural and reset to 0, and KI computed by the
bench. It passes 33 tokens in order with alternating spacers on every rail pair and no stall (1000 polls
of 0.1 ns), once plainly, once with bit 1's D 3 ns late in every stage, and once with bit 0's KI 2 ns late,
and 13 planted cases fail it, among them KI inverted in one stage, ps not reset, the one-rail KI of
design review T6, ps from one bit (T2) and stage 1 reset to a spacer (T3). The parity KI of T1 failed it
on the models without delays and passes once the models carry their specify delays, which filter its
0.24 ns pulse; the case stays as a listed miss, and T1 is left to the drawn KI generator's bench.

The die is larger than the cells need because the platform's met4 straps, 27.14 um apart, must fit the
core. In `signoff run signoff/d3l.toml` on 2026-12-20 the routed check passes DRC (Magic and KLayout), LVS
(732 devices) and uses every drawn cell as now drawn; it is open only on kigen_1, spfilter_1 and kigen_r_1,
not drawn yet, which join the block as they are drawn.

## 7. Repository

The layout of the repository follows the plan.

| folder | contents |
|---|---|
| selda.tcl, selda/ | the Tcl package: rules, painting, primitives, template, cell recipes (selda/cells/), views |
| primitives/ | step-1 test layouts and their schematics |
| cells/CELL/ | a library cell's hand-written CDL, Verilog model, characterisation set-up and generated datasheet |
| char/ | the characteriser, its grid and limits, and the set-up of the kit's neighbours (char/hd/) |
| lef/, lib/ | committed LEF and Liberty views, equal to the rebuilt ones; lib/hdref/ holds the kit's neighbours |
| bench/ | SPICE benches of the proof (fets, hold_th22, vectors_central, vectors_core, hold_core, and) and the generators of the vector and hold benches; bench/study/ holds printed studies, the order decks' generator and the candidate schematics |
| digest/ | Python that runs the studies and digests what ngspice prints |
| signoff/ | sign-off configurations, the locked specification and the pending list |
| scripts/ | the Magic batch driver that the Makefile runs, and the free met1 share of a LEF |
| block/ | the routed block's structural Verilog, ORFS set-up and constraints |
| tests/ | tcltest suites and the pytest suites of char/, digest/, the benches and the block; tests/cases/ holds inputs the project wrote; tests/faults/ holds the planted faults |
| doc/ | the design review table |

## 8. CI

`.ci/run` takes PDK_ROOT from the environment and stops with a message that names it when it is unset or
holds no sky130A. It checks for the tools, installs NumPy, pytest and pytest-xdist where Python lacks them,
runs `make test`, prints signoff/pending and fails on a failed sign-off. It also needs ORFS, named by
FLOW_HOME, and OpenROAD and Yosys for the routed block. CI's limit is 60 minutes on two cores. A run on a
fresh clone with an empty HOME, pinned to two cores with taskset, took 2833 s for `make test` before the
register (commit ef9deab), and 3168 s with the three register cells (commit 7c87c26, 2026-12-20):
characterisation 3014 s of jobs on two workers, of which the register cells took about 2000 s
(d3lreg_rd0_1 at ss the slowest, 377 s), then the sign-off runs, the pytest suite (613 s on two workers)
and the order studies (about 5 minutes). The studies then left `make test`, and pytest now gives each test
file to one worker, so that a file's module fixtures, whole bench runs of up to 4 minutes, are computed
once: the next run (commit e1a2702) took 2904 s for `make test` and 48 minutes for the whole `.ci/run`,
with pytest at 605 s on two workers.

`make bench-char` characterises every cell and the four hd cells at both corners and prints, for each
cell and corner, the points, the side-state sweeps, the wall and CPU time, the time of simulation and the
peak memory. The table gives its CPU seconds before the cut sweep (the characteriser of commit a669dc5)
and after it (commit 7c87c26), 2026-12-20, with two workers pinned to two cores, except the first figure,
run with four workers on a busy machine. Before, d3lreg_1 was run on its own 5 by 5 grid too; the reset variants could not be characterised, since the old statetable check
took their reset vector for a race.

| cells | before (CPU s) | after (CPU s) |
|---|---|---|
| the eight cells of steps 2 and 3 before the register, both corners | 1771 | 832 |
| the four hd cells, both corners | 726 | 339 |
| d3lreg_1, both corners | 2100 | 339 |
| d3lreg_r0_1 and d3lreg_rd0_1, both corners | - | 1326 |
| all | - | 2837 |

The cut's tables were compared with the whole sweep's on every entry of the eight earlier cells and of
d3lreg_1 at both corners. The largest differences were 4.7% (1.5 ps) on a transition of d3lreg_1 and
3.1% (21 ps) on th33_1's fall from C at ss, where the old method walked to the held state and the new one
forces it, all inside the arcs check's 5% or 2 ps.
