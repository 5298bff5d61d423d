# Selda

Selda is a D3L (dual-spacer dual-rail delay-insensitive) standard-cell library for the SkyWater SKY130
process (sky130A). Every cell is drawn by Tcl run inside Magic 8.3, abuts sky130_fd_sc_hd in any flip, uses
the kit's tap cells, and is proved by the kit's DRC, LVS against a hand-written schematic, extraction and
ngspice. The design and its known faults are described in the plan and its design review; the record of
the review is doc/design_review.rst and the tests that cover it are listed in docs/review.md.

## 1. Use

Two commands build and check the library from a clone.

| command | what it does |
|---|---|
| `make` | draws every cell and test layout (mag, GDS, LEF, Magic's SPICE) and writes the netlists that sign-off simulates |
| `make test` | runs `make`, the unit tests, and the sign-off runs in order: primitives, then d3l |

The package is loaded into Magic with the sky130A tech file, and its commands can be typed at the prompt
or piped on standard input:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc selda.tcl
selda::fet n -type nfet_01v8 -w 0.36 -l 0.15 -nf 2 -shared drain
selda::fet p -type pfet_01v8_hvt -w 0.42 -l 0.15 -nf 3
selda::tap ntap -width 1.2 ; selda::ring ptap -around cellbox
selda::via li1 met2 -at {0 0} -cuts 2
selda::cell d3l22 -drive 1 ; selda::views d3l22_1
```

Each command returns a Tcl dict of what it drew (terminals as layer and rectangle in um, and for a FET its
model name). A bad argument stops the command with one line that names the argument, before anything is
painted. `selda::views CELL` writes build/mag, build/gds, build/lef and build/spice; nothing under build/
is committed.

## 2. Tools

The project needs the tools below, all on the machine's PATH, and the sky130A kit under `$PDK_ROOT`.

| tool | used for |
|---|---|
| Magic 8.3 | drawing, GDS, LEF and extraction |
| netgen, KLayout | LVS and the kit's DRC deck, through signoff |
| ngspice | benches and characterisation |
| signoff | the project's sign-off |

`signoff` judges what the project builds; the project configures it in signoff/primitives.toml and
signoff/d3l.toml and writes no check of its own for what it judges. The last line of a run is its verdict.
Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, with its reason; CI prints that list and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## 3. Cells

The library so far holds one cell of the first release; the other ten stand in signoff/pending, check by
check.

| cell | function | sites | area (um2) | nearest hd cell | its area (um2) |
|---|---|---|---|---|---|
| d3l22_1 | Y = A B | 6 | 7.507 | sky130_fd_sc_hd__and2_1 | 6.256 |

d3l22_1 is a NAND2 and an inverter. Its pull-down is split into a B-then-A and an A-then-B half that mirror
about the NAND output. The split is meant to let the inner nodes draw the same charge whichever input of a
token arrives first, which the AND bench of step 3 will measure, and it costs one site over and2_1. Its figures from `signoff run signoff/d3l.toml` are an area of 7.507 um2
and 3.38 fF of extracted wiring.

## 4. Step 1: the primitives

The test layouts under primitives/ are drawn only with selda's commands and proved by
`signoff run signoff/primitives.toml` at tt, ss and ff. Each FET layout carries its own body tap. The tap and
ring layouts tie the body of one FET, and each via stack sits between two resistor arms, so that LVS proves
that the stack joins its two layers. Inner source columns of the shared-diffusion FETs carry two fingers' current
and are drawn with two contact columns.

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

## 5. Repository

The layout of the repository follows the plan.

| folder | contents |
|---|---|
| selda.tcl, selda/ | the Tcl package: rules, painting, primitives, template, cell recipes (selda/cells/), views |
| primitives/ | step-1 test layouts and their schematics |
| cells/CELL/ | a library cell's hand-written CDL and Verilog model |
| lef/ | committed LEF views, equal to the rebuilt ones |
| bench/ | SPICE benches of the proof |
| signoff/ | sign-off configurations, the locked specification and the pending list |
| scripts/ | the Magic batch driver that the Makefile runs |
| tests/ | tcltest suites; tests/cases/ holds inputs the project wrote |
| docs/, doc/ | the review tables |

## 6. CI

`.ci/run` checks for the tools, runs `make test`, prints signoff/pending and fails on a failed sign-off. A run
on a fresh clone with an empty HOME took 26 s on this 8-core machine on 2026-12-19, against CI's limit
of 60 minutes. The characterisation budget at both locked corners is recounted in doc/design_review.rst (C3).
