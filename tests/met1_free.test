# ==========================================================================
#  met1_free.test : free share of the inner met1 tracks
# ==========================================================================
# Runs inside Magic (tests/run.tcl) or in tclsh. Each case cell is 1.38 um
# (three sites) wide, so each track is 1380 nm long. Inner tracks j = 1 to 6
# lie at y = 0.51, 0.85, 1.19, 1.53, 1.87 and 2.21, and a met1 shape blocks a
# track whose centre is less than 0.21 from it (0.14 spacing plus half the
# 0.14 square), over its x extent widened by 0.21 each side.

package require tcltest 2.5

namespace eval met1free::unit {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable tool  [file join $root scripts met1_free.tcl]
    variable cases [file join $root tests cases met1_free]
}
source $met1free::unit::tool

# --------------------------------------------------------------------------
#  Helpers
# --------------------------------------------------------------------------

proc met1free::unit::case {name} {
    variable cases
    return [file join $cases $name.lef]
}

# Free length of each inner track, in nm
proc met1free::unit::free {file cell} {
    return [dict get [met1free::measure [case $file] $cell] free]
}

proc met1free::unit::percent {file cell} {
    return [format %.1f [dict get [met1free::measure $file $cell] percent]]
}

# Exit status, line count and merged output of the command line
proc met1free::unit::run {args} {
    variable tool
    set tclsh [auto_execok tclsh]
    if {$tclsh eq ""} {
        return -code error "no tclsh on PATH"
    }
    set status [catch {exec {*}$tclsh $tool {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code [llength [split $output \n]] $output]
}

proc met1free::unit::kit {cell} {
    set lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    set value [percent $lef sky130_fd_sc_hd__$cell]
    return [list $value [format %.0f $value]]
}

namespace eval met1free::unit {
    namespace import ::tcltest::test
}

# --------------------------------------------------------------------------
#  Spacing to a track
# --------------------------------------------------------------------------

namespace eval met1free::unit {

test met1free-spacing-1 {0.139 under track 1 blocks 0.46 plus 2 x 0.21} {
    free spacing inside_below
} {1 500 2 1380 3 1380 4 1380 5 1380 6 1380}

test met1free-spacing-2 {exactly 0.14 under track 1 leaves it free} {
    free spacing outside_below
} {1 1380 2 1380 3 1380 4 1380 5 1380 6 1380}

test met1free-spacing-3 {0.139 over track 6 blocks it} {
    free spacing inside_above
} {1 1380 2 1380 3 1380 4 1380 5 1380 6 500}

test met1free-spacing-4 {exactly 0.14 over track 6 leaves it free} {
    free spacing outside_above
} {1 1380 2 1380 3 1380 4 1380 5 1380 6 1380}

test met1free-spacing-5 {blocked spans stop at the cell edges} {
    free spacing edges
} {1 1070 2 1380 3 1380 4 1090 5 1380 6 1380}

test met1free-spacing-6 {a shape between two tracks blocks both} {
    free spacing between
} {1 500 2 500 3 1380 4 1380 5 1380 6 1380}

test met1free-spacing-7 {share at one decimal} {
    list [percent [case spacing] inside_below] [percent [case spacing] between]
} {89.4 78.7}

# --------------------------------------------------------------------------
#  Whole cells
# --------------------------------------------------------------------------

test met1free-cell-1 {rails and li1 alone leave every track free} {
    percent [case nomet1] nomet1
} 100.0

test met1free-cell-2 {met1 over the whole core blocks every track} {
    percent [case full] full
} 0.0

test met1free-cell-3 {a POLYGON on li1 is not met1} {
    percent [case polygon] li1_polygon
} 100.0

# --------------------------------------------------------------------------
#  Overlaps and order
# --------------------------------------------------------------------------

test met1free-overlap-1 {overlapping shapes are counted once} {
    free overlap overlap
} {1 260 2 1380 3 1380 4 1380 5 1380 6 1380}

test met1free-overlap-2 {a shape inside a longer one, in both orders} {
    list [free overlap long_first] [free overlap short_first]
} [lrepeat 2 {1 260 2 1380 3 1380 4 1380 5 1380 6 1380}]

test met1free-overlap-3 {a short early shape and a long late one, in both orders} {
    list [free overlap early_first] [free overlap late_first]
} [lrepeat 2 {1 260 2 1380 3 1380 4 1380 5 1380 6 1380}]

test met1free-overlap-4 {a PIN shape and an OBS shape, in both orders} {
    list [free overlap pin_and_obs] [free overlap obs_and_pin]
} [lrepeat 2 {1 1380 2 1380 3 1380 4 260 5 1380 6 1380}]

# --------------------------------------------------------------------------
#  Refused inputs
# --------------------------------------------------------------------------

test met1free-refused-1 {a missing file} -body {
    met1free::measure [case absent] absent
} -returnCodes error -match glob -result {no LEF file *absent.lef}

test met1free-refused-2 {a cell not in the LEF} -body {
    met1free::measure [case nomet1] absent
} -returnCodes error -match glob -result {no MACRO absent in *}

test met1free-refused-3 {a missing SIZE} -body {
    met1free::measure [case size] nosize
} -returnCodes error -match glob -result {no SIZE for nosize in *}

test met1free-refused-4 {a SIZE without BY} -body {
    met1free::measure [case size] badsize
} -returnCodes error -match glob -result {unparsed SIZE in badsize, *}

test met1free-refused-5 {a RECT with three numbers} -body {
    met1free::measure [case garbled] garbled
} -returnCodes error -match glob -result {unparsed met1 statement in garbled, *line 37: RECT 0.100 0.440 0.300 ;}

test met1free-refused-6 {a coordinate off the 1 nm grid} -body {
    met1free::measure [case garbled] offgrid
} -returnCodes error -match glob -result {unparsed met1 statement in offgrid, *}

test met1free-refused-7 {a RECT with a MASK} -body {
    met1free::measure [case garbled] masked
} -returnCodes error -match glob -result {unparsed met1 statement in masked, *}

test met1free-refused-8 {a POLYGON on met1} -body {
    met1free::measure [case polygon] polygon
} -returnCodes error -match glob -result {POLYGON on met1 in polygon is not read, *}

test met1free-refused-9 {a VIA in a port} -body {
    met1free::measure [case polygon] via
} -returnCodes error -match glob -result {VIA in via is not read, *}

test met1free-refused-10 {a cell two rows high} -body {
    met1free::measure [case outline] tall
} -returnCodes error -match glob -result {tall is 5.440 um high, not one 2.72 um hd row, *}

test met1free-refused-11 {an ORIGIN other than 0 0} -body {
    met1free::measure [case outline] shifted
} -returnCodes error -match glob -result {ORIGIN 0.100 0.000 of shifted is not 0 0, *}

test met1free-refused-12 {a macro with no END} -body {
    met1free::measure [case unclosed] unclosed
} -returnCodes error -match glob -result {no END unclosed in *}

test met1free-refused-13 {a LEF with no macro} -body {
    met1free::macros [case empty]
} -returnCodes error -match glob -result {no MACRO in *}

# --------------------------------------------------------------------------
#  Command line
# --------------------------------------------------------------------------

test met1free-command-1 {every macro of the file, in file order} {
    run [case spacing]
} [list 0 6 [join {"inside_below met1_free_pct = 89.4" "outside_below met1_free_pct = 100.0"
                 "inside_above met1_free_pct = 89.4" "outside_above met1_free_pct = 100.0"
                 "edges met1_free_pct = 92.8" "between met1_free_pct = 78.7"} \n]]

test met1free-command-2 {the named cells only} {
    run [case overlap] late_first overlap
} [list 0 2 "late_first met1_free_pct = 86.5\noverlap met1_free_pct = 86.5"]

test met1free-command-3 {a missing file fails with one line} -body {
    run [case absent]
} -match glob -result {1 1 {met1_free: no LEF file *absent.lef}}

test met1free-command-4 {one bad cell prints no figure at all} -body {
    run [case polygon] li1_polygon polygon
} -match glob -result {1 1 {met1_free: POLYGON on met1 in polygon is not read, *}}

test met1free-command-5 {no argument} {
    run
} {1 1 {met1_free: usage: tclsh met1_free.tcl LEF [CELL ...]}}

# --------------------------------------------------------------------------
#  Kit cells against the plan's figures
# --------------------------------------------------------------------------

test met1free-kit-1 {and2_1: 100%} {kit and2_1} {100.0 100}
test met1free-kit-2 {maj3_1: 100%} {kit maj3_1} {100.0 100}
test met1free-kit-3 {xnor2_1: 100%} {kit xnor2_1} {100.0 100}
test met1free-kit-4 {fa_1: 66%} {kit fa_1} {65.9 66}
test met1free-kit-5 {dfxtp_1: 80%} {kit dfxtp_1} {80.1 80}

}

tcltest::cleanupTests
