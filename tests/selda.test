# ==========================================================================
#  selda.test : unit tests of the selda package
# ==========================================================================
# Run by tests/run.tcl inside Magic, after make views.

package require tcltest 2.5

# --------------------------------------------------------------------------
#  Helpers
# --------------------------------------------------------------------------

namespace eval selda::unit {
    namespace export blank refused accepted drawn counts default_contacts extent cases
}

# 1 if the edit cell holds no paint, label or subcell
proc selda::unit::blank {} {
    box values -1000000 -1000000 1000000 1000000
    select area
    set found [what -list]
    select clear
    return [expr {[join $found ""] eq ""}]
}

# The error of a script run in a fresh cell, if one line and nothing painted
proc selda::unit::refused {cell script} {
    selda::fresh $cell
    if {![catch {uplevel 1 $script} message]} {
        return "accepted: $message"
    }
    if {[string first "\n" $message] >= 0} {
        return "more than one line: $message"
    }
    if {![blank]} {
        return "painted, then: $message"
    }
    return $message
}

# "painted" if a script runs in a fresh cell and paints
proc selda::unit::accepted {cell script} {
    selda::fresh $cell
    if {[catch {uplevel 1 $script} message]} {
        return "refused: $message"
    }
    if {[blank]} {
        return "nothing painted"
    }
    return painted
}

# Result of a script run in a fresh cell
proc selda::unit::drawn {cell script} {
    selda::fresh $cell
    return [uplevel 1 $script]
}

# S and D column counts of an nfet for nf 1 to 4
proc selda::unit::counts {shared} {
    set result {}
    foreach nf {1 2 3 4} {
        set fet [drawn fet_count_${shared}_$nf {selda::fet M -type nfet_01v8 -w 0.36 -nf $nf -shared $shared}]
        set terminals [dict get $fet terminals]
        lappend result [llength [dict get $terminals S]] [llength [dict get $terminals D]]
    }
    return $result
}

# Default contact columns of an nfet for nf 1 to 4
proc selda::unit::default_contacts {shared} {
    set result {}
    foreach nf {1 2 3 4} {
        lappend result [dict get [drawn fet_contacts_${shared}_$nf {selda::fet M -type nfet_01v8 -w 0.36 -nf $nf -shared $shared}] contacts]
    }
    return $result
}

# Extent of one layer/datatype in the written d3l22_1 GDS, in um
proc selda::unit::extent {key} {
    variable d3l22
    if {![info exists d3l22]} {
        set d3l22 [selda::gds::shapes [file join $::selda::home build gds d3l22_1.gds] d3l22_1]
    }
    return [selda::gds::extent $d3l22 $key]
}

# A test input under tests/cases
proc selda::unit::cases {name} {
    return [file join [tcltest::testsDirectory] cases $name]
}

# Numbers and nested lists of them equal within 1 pm
proc selda::unit::same {expected actual} {
    if {[string is double -strict $expected] && [string is double -strict $actual]} {
        return [expr {abs($expected - $actual) < 1e-6}]
    }
    if {[catch {llength $expected} n] || [catch {llength $actual} m] || $n != $m} {
        return 0
    }
    if {$n == 1 && [lindex $expected 0] eq $expected} {
        return [expr {$expected eq $actual}]
    }
    foreach e $expected a $actual {
        if {![same $e $a]} {
            return 0
        }
    }
    return 1
}

namespace import selda::unit::*
tcltest::customMatch numbers selda::unit::same

# --------------------------------------------------------------------------
#  The empty-cell check
# --------------------------------------------------------------------------

tcltest::test blank-fresh-cell-is-empty {a fresh cell holds nothing} -body {
    selda::fresh blank_fresh
    blank
} -result 1

tcltest::test blank-sees-one-grid-square {5 nm of li1 is found} -body {
    selda::fresh blank_paint
    selda::rect li1 0 0 0.005 0.005
    blank
} -result 0

tcltest::test blank-sees-a-label {a label alone is found} -body {
    selda::fresh blank_label
    selda::label_port X li1 {0 0 0.17 0.17}
    blank
} -result 0

tcltest::test refused-sees-paint-before-error {paint before an error is reported} -body {
    refused refused_paint {selda::rect li1 0 0 1 1; error "stop"}
} -result {painted, then: stop}

# --------------------------------------------------------------------------
#  selda::fet: the returned dict
# --------------------------------------------------------------------------

tcltest::test fet-keys {the dict's keys} -body {
    lsort [dict keys [drawn fet_keys {selda::fet M -type nfet_01v8 -w 0.36}]]
} -result [lsort {name type model w l nf shared sc gate contacts extra terminals columns fingers diffusion bbox}]

tcltest::test fet-model-nfet-under-0.42-special {W 0.36 is the standard-cell nfet} -body {
    dict get [drawn fet_model_036 {selda::fet M -type nfet_01v8 -w 0.36}] model
} -result sky130_fd_pr__special_nfet_01v8

tcltest::test fet-model-nfet-at-0.42 {W 0.42 is the plain nfet} -body {
    dict get [drawn fet_model_042 {selda::fet M -type nfet_01v8 -w 0.42}] model
} -result sky130_fd_pr__nfet_01v8

tcltest::test fet-model-pfet-hvt {pfet_01v8_hvt model} -body {
    dict get [drawn fet_model_p {selda::fet M -type pfet_01v8_hvt -w 0.42}] model
} -result sky130_fd_pr__pfet_01v8_hvt

tcltest::test fet-terminals-shared-drain {S D counts for nf 1 to 4} -body {
    counts drain
} -result {1 1 2 1 2 2 3 2}

tcltest::test fet-terminals-shared-source {S D counts for nf 1 to 4} -body {
    counts source
} -result {1 1 1 2 2 2 2 3}

tcltest::test fet-terminals-shared-none {S D counts for nf 1 to 4} -body {
    counts none
} -result {1 1 2 2 3 3 4 4}

tcltest::test fet-gate-top-one-li1-rect {G is the contact's li1 pad} -body {
    set fet [drawn fet_gate_top {selda::fet M -type nfet_01v8 -w 0.36 -nf 3 -gate top}]
    lmap item [dict get $fet terminals G] {dict get $item layer}
} -result li1

tcltest::test fet-gate-none-poly-per-finger {G is one poly strip a finger} -body {
    set fet [drawn fet_gate_none {selda::fet M -type nfet_01v8 -w 0.36 -nf 3 -gate none}]
    lmap item [dict get $fet terminals G] {dict get $item layer}
} -result {poly poly poly}

# 0.04 licon.5a + 0.17 licon + 0.05 licon.11 to a standard-cell gate, each side of 0.15
tcltest::test fet-sc-nf1-diffusion-0.67 {one finger, W 0.36, -sc 1} -body {
    dict get [drawn fet_sc_length {selda::fet M -type nfet_01v8 -w 0.36 -sc 1}] diffusion
} -match numbers -result {{0 0 0.67 0.36}}

# 0.055 licon.11 to a plain gate
tcltest::test fet-nf1-diffusion-0.68 {one finger, W 0.42, -sc 0} -body {
    dict get [drawn fet_length {selda::fet M -type nfet_01v8 -w 0.42 -sc 0}] diffusion
} -match numbers -result {{0 0 0.68 0.42}}

# Inner columns: 0.05 + 0.17 + 0.05 between gates
tcltest::test fet-sc-nf2-diffusion-1.09 {two fingers, shared drain} -body {
    dict get [drawn fet_sc_nf2 {selda::fet M -type nfet_01v8 -w 0.36 -nf 2}] diffusion
} -match numbers -result {{0 0 1.09 0.36}}

tcltest::test fet-default-contacts-shared-drain {inner sources at columns 2 of nf 3 and 4} -body {
    default_contacts drain
} -result {{1 1} {1 1 1} {1 1 2 1} {1 1 2 1 1}}

tcltest::test fet-default-contacts-shared-source {inner sources at odd columns} -body {
    default_contacts source
} -result {{1 1} {1 2 1} {1 2 1 1} {1 2 1 2 1}}

tcltest::test fet-default-contacts-split {no shared column, one each} -body {
    default_contacts none
} -result {{1 1} {1 1 1 1} {1 1 1 1 1 1} {1 1 1 1 1 1 1 1}}

# The inner source's second contact column widens the diffusion by one cut and space
tcltest::test fet-sc-nf2-shared-source-diffusion-1.43 {two fingers, shared source, default contacts} -body {
    dict get [drawn fet_sc_nf2_source {selda::fet M -type nfet_01v8 -w 0.36 -nf 2 -shared source}] diffusion
} -match numbers -result {{0 0 1.43 0.36}}

tcltest::test fet-sc-nf2-shared-source-one-contact-1.09 {-contacts {1 1 1} is kept} -body {
    dict get [drawn fet_sc_nf2_source1 {selda::fet M -type nfet_01v8 -w 0.36 -nf 2 -shared source -contacts {1 1 1}}] diffusion
} -match numbers -result {{0 0 1.09 0.36}}

# -extra lengthens a column by exactly its value, the contact kept centred
tcltest::test fet-extra-inner-column-0.08 {nf 3, 0.08 more on column 1} -body {
    set fet [drawn fet_extra {selda::fet M -type nfet_01v8 -w 0.36 -nf 3 -shared source -contacts {1 1 1 1} -extra {0 0.08 0 0}}]
    set column [dict get [lindex [dict get $fet columns] 1] li]
    set fingers [lmap finger [dict get $fet fingers] {lindex [dict get $finger rect] 0}]
    list [dict get $fet diffusion] [expr {([lindex $column 0] + [lindex $column 2]) / 2 - ([lindex $fingers 0] + [lindex $fingers 1] + 0.15) / 2}]
} -match numbers -result {{{0 0 1.59 0.36}} 0}

tcltest::test fet-extra-end-column-outside {0.1 more on column 0 keeps the contact by the gate} -body {
    set fet [drawn fet_extra_end {selda::fet M -type nfet_01v8 -w 0.36 -nf 1 -extra {0.1 0}}]
    list [dict get $fet diffusion] [lindex [dict get [lindex [dict get $fet columns] 0] li] 0]
} -match numbers -result {{{0 0 0.77 0.36}} 0.14}

tcltest::test fet-extra-count-refused {one length a column} -body {
    refused fet_extra_count {selda::fet M -type nfet_01v8 -w 0.36 -nf 2 -extra {0 0.1}}
} -match glob -result {selda::fet: -extra '0 0.1' must give one length for each of the 3 columns*}

tcltest::test fet-extra-negative-refused {no negative length} -body {
    refused fet_extra_negative {selda::fet M -type nfet_01v8 -w 0.36 -nf 1 -extra {0 -0.01}}
} -match glob -result {selda::fet: -extra -0.01 is under 0}

tcltest::test fet-extra-split-refused {a split stack has no shared column to lengthen} -body {
    refused fet_extra_split {selda::fet M -type nfet_01v8 -w 0.36 -nf 1 -shared none -extra {0 0}}
} -match glob -result {selda::fet: -extra*shared stack}

# licon.14: poly contact 0.19 from diffusion
tcltest::test fet-gate-contact-0.19-above-diffusion {-gate top} -body {
    set fet [drawn fet_pc {selda::fet M -type nfet_01v8 -w 0.36}]
    set pad [dict get [lindex [dict get $fet terminals G] 0] rect]
    expr {[lindex $pad 1] - 0.36}
} -match numbers -result 0.19

# --------------------------------------------------------------------------
#  selda::fet: argument errors
# --------------------------------------------------------------------------

tcltest::test fet-type-nokit-refused {unknown -type} -body {
    refused fet_bad_type {selda::fet M -type nokit_fet -w 0.42}
} -match glob -result {selda::fet: *-type 'nokit_fet'*}

tcltest::test fet-type-missing-refused {no -type} -body {
    refused fet_no_type {selda::fet M -w 0.42}
} -match glob -result {selda::fet: *-type is required*}

tcltest::test fet-w-missing-refused {no -w} -body {
    refused fet_no_w {selda::fet M -type nfet_01v8}
} -match glob -result {selda::fet: *-w is required*}

tcltest::test fet-unknown-option-refused {-nokit} -body {
    refused fet_bad_option {selda::fet M -type nfet_01v8 -w 0.42 -nokit 1}
} -match glob -result {selda::fet: *unknown option '-nokit'*}

tcltest::test fet-nf-0-refused {just under 1} -body {
    refused fet_nf0 {selda::fet M -type nfet_01v8 -w 0.36 -nf 0}
} -match glob -result {selda::fet: *-nf '0'*}

tcltest::test fet-nf-1-accepted {the lower limit} -body {
    accepted fet_nf1 {selda::fet M -type nfet_01v8 -w 0.36 -nf 1}
} -result painted

tcltest::test fet-nf-4-accepted {the upper limit} -body {
    accepted fet_nf4 {selda::fet M -type nfet_01v8 -w 0.36 -nf 4}
} -result painted

tcltest::test fet-nf-13-refused {just past 12} -body {
    refused fet_nf13 {selda::fet M -type nfet_01v8 -w 0.36 -nf 13}
} -match glob -result {selda::fet: *-nf '13'*}

tcltest::test fet-nf-12-accepted {the largest} -body {
    accepted fet_nf12 {selda::fet M -type nfet_01v8 -w 0.36 -nf 12 -shared drain}
} -result painted

# difftap.2: 0.36 in a standard cell, 0.42 otherwise
tcltest::test fet-sc-w-0.355-refused {just under 0.36} -body {
    refused fet_sc_w0355 {selda::fet M -type nfet_01v8 -w 0.355 -sc 1}
} -match glob -result {selda::fet: *-w 0.355 *}

tcltest::test fet-sc-w-0.36-accepted {at 0.36} -body {
    accepted fet_sc_w036 {selda::fet M -type nfet_01v8 -w 0.36 -sc 1}
} -result painted

tcltest::test fet-nfet-w-0.415-refused {just under 0.42, -sc 0} -body {
    refused fet_n_w0415 {selda::fet M -type nfet_01v8 -w 0.415 -sc 0}
} -match glob -result {selda::fet: *-w 0.415 *}

tcltest::test fet-nfet-w-0.42-accepted {at 0.42, -sc 0} -body {
    accepted fet_n_w042 {selda::fet M -type nfet_01v8 -w 0.42 -sc 0}
} -result painted

tcltest::test fet-pfet-w-0.415-refused {just under 0.42} -body {
    refused fet_p_w0415 {selda::fet M -type pfet_01v8_hvt -w 0.415}
} -match glob -result {selda::fet: *-w 0.415 *}

tcltest::test fet-pfet-w-0.42-accepted {at 0.42} -body {
    accepted fet_p_w042 {selda::fet M -type pfet_01v8_hvt -w 0.42}
} -result painted

tcltest::test fet-l-0.16-refused {L other than 0.15} -body {
    refused fet_l016 {selda::fet M -type nfet_01v8 -w 0.42 -l 0.16}
} -match glob -result {selda::fet: *-l 0.16 *}

tcltest::test fet-l-0.15-accepted {L 0.15} -body {
    accepted fet_l015 {selda::fet M -type nfet_01v8 -w 0.42 -l 0.15}
} -result painted

# --------------------------------------------------------------------------
#  selda::tap
# --------------------------------------------------------------------------

tcltest::test tap-terminals {one li1 strip, tap} -body {
    set tap [drawn tap_terminals {selda::tap ptap -width 1.0}]
    list [dict keys [dict get $tap terminals]] [llength [dict get $tap terminals tap]] \
        [dict get [lindex [dict get $tap terminals tap] 0] layer]
} -result {tap 1 li1}

# licon.7: 0.12 ends; licon 0.17 at 0.17 space
tcltest::test tap-contacts-count {widths 0.41, 1.0 and 1.1} -body {
    lmap width {0.41 1.0 1.1} {
        dict get [drawn tap_count_[string map {. p} $width] {selda::tap ptap -width $width}] contacts
    }
} -result {1 2 3}

# licon.5c: 0.06 above and below one contact
tcltest::test tap-height-0.29 {strip height} -body {
    dict get [drawn tap_height {selda::tap ptap -width 1.0}] bbox
} -match numbers -result {0 0 1.0 0.29}

tcltest::test tap-nwell-for-ntap-only {nwell key} -body {
    list [dict exists [drawn tap_n {selda::tap ntap -width 1.0}] nwell] \
         [dict exists [drawn tap_p {selda::tap ptap -width 1.0}] nwell]
} -result {1 0}

# difftap.10: nwell 0.18 around ntap; nwell.1: 0.84 wide
tcltest::test tap-ntap-nwell-rules {enclosure and width} -body {
    set tap [drawn tap_n_rules {selda::tap ntap -width 0.41}]
    lassign [dict get $tap nwell] x1 y1 x2 y2
    lassign [dict get $tap bbox] bx1 by1 bx2 by2
    expr {$bx1 - $x1 >= 0.18 && $by1 - $y1 >= 0.18 && $x2 - $bx2 >= 0.18 && $y2 - $by2 >= 0.18
          && $x2 - $x1 >= 0.84 && $y2 - $y1 >= 0.84}
} -result 1

tcltest::test tap-kind-nokit-refused {unknown kind} -body {
    refused tap_bad_kind {selda::tap nokit_tap -width 1.0}
} -match glob -result {selda::tap: *'nokit_tap'*}

tcltest::test tap-width-0.405-refused {just under 0.41} -body {
    refused tap_w0405 {selda::tap ptap -width 0.405}
} -match glob -result {selda::tap: *-width 0.405 *}

tcltest::test tap-width-0.41-accepted {one contact with licon.7 ends} -body {
    accepted tap_w041 {selda::tap ptap -width 0.41}
} -result painted

# --------------------------------------------------------------------------
#  selda::ring
# --------------------------------------------------------------------------

# Inner edge 0.27 out (difftap.3), strips 0.29 high
tcltest::test ring-around-box-closed {four li1 strips meet at the corners} -body {
    set ring [drawn ring_box {selda::ring ptap -around {0 0 1 1}}]
    lmap strip [dict get $ring terminals tap] {
        list [dict get $strip layer] [dict get $strip rect]
    }
} -match numbers -result {
    {li1 {-0.56 -0.56 1.56 -0.27}} {li1 {-0.56 1.27 1.56 1.56}}
    {li1 {-0.56 -0.27 -0.27 1.27}} {li1 {1.27 -0.27 1.56 1.27}}
}

tcltest::test ring-around-cellbox {rings what is painted} -body {
    selda::fresh ring_cellbox
    selda::rect li1 0 0 1 1
    set ring [selda::ring ntap -around cellbox]
    list [dict get $ring inner] [dict get $ring bbox] [dict exists $ring nwell]
} -match numbers -result {{-0.27 -0.27 1.27 1.27} {-0.56 -0.56 1.56 1.56} 1}

tcltest::test ring-cellbox-empty-refused {nothing to ring} -body {
    refused ring_empty {selda::ring ptap -around cellbox}
} -match glob -result {selda::ring: *cellbox*}

tcltest::test ring-around-inverted-box-refused {x2 under x1} -body {
    refused ring_inverted {selda::ring ptap -around {1 1 0 0}}
} -match glob -result {selda::ring: *-around*}

# --------------------------------------------------------------------------
#  selda::via
# --------------------------------------------------------------------------

tcltest::test via-layers-li1-met3 {one pad per metal, bottom up} -body {
    set via [drawn via_li1_met3 {selda::via li1 met3 -at {0 0}}]
    lmap pad [dict get $via layers] {dict get $pad layer}
} -result {li1 met1 met2 met3}

tcltest::test via-layers-met1-met2 {one pad per metal, bottom up} -body {
    set via [drawn via_met1_met2 {selda::via met1 met2 -at {0 0}}]
    lmap pad [dict get $via layers] {dict get $pad layer}
} -result {met1 met2}

tcltest::test via-terminals-from-to {bottom and top pads} -body {
    set via [drawn via_terminals {selda::via li1 met3 -at {0 0}}]
    set terminals [dict get $via terminals]
    list [dict keys $terminals] \
        [expr {[dict get $terminals li1] eq [list [lindex [dict get $via layers] 0]]}] \
        [expr {[dict get $terminals met3] eq [list [lindex [dict get $via layers] end]]}]
} -result {{li1 met3} 1 1}

# ct.1 0.17 cuts, ct.2 0.19 apart: 2 * 0.17 + 0.19 = 0.53
tcltest::test via-mcon-row-2-cuts-0.53 {the painted mcon row} -body {
    selda::fresh via_mcon_row
    selda::via li1 met1 -at {0 0} -cuts 2
    box values -1000000 -1000000 1000000 1000000
    select area [selda::magic_type mcon]
    set row [selda::rect_um [select bbox]]
    select clear
    set row
} -match numbers -result {-0.265 -0.085 0.265 0.085}

# m1.4 0.03 and m1.5 0.06 around the mcon row
tcltest::test via-met1-pad-2-cuts {met1 around the mcon row} -body {
    set via [drawn via_met1_pad {selda::via li1 met1 -at {0 0} -cuts 2}]
    dict get [lindex [dict get $via layers] 1] rect
} -match numbers -result {-0.325 -0.115 0.325 0.115}

tcltest::test via-met9-refused {unknown layer} -body {
    refused via_met9 {selda::via li1 met9 -at {0 0}}
} -match glob -result {selda::via: *'met9'*}

tcltest::test via-to-below-from-refused {met1 to li1} -body {
    refused via_down {selda::via met1 li1 -at {0 0}}
} -match glob -result {selda::via: *'li1' is not above 'met1'*}

tcltest::test via-to-same-refused {met1 to met1} -body {
    refused via_same {selda::via met1 met1 -at {0 0}}
} -match glob -result {selda::via: *'met1' is not above 'met1'*}

tcltest::test via-cuts-0-refused {just under 1} -body {
    refused via_cuts0 {selda::via li1 met1 -at {0 0} -cuts 0}
} -match glob -result {selda::via: *-cuts '0'*}

tcltest::test via-cuts-1-accepted {the lower limit} -body {
    accepted via_cuts1 {selda::via li1 met1 -at {0 0} -cuts 1}
} -result painted

tcltest::test via-cuts-8-accepted {the upper limit} -body {
    accepted via_cuts8 {selda::via li1 met3 -at {0 0} -cuts 8}
} -result painted

tcltest::test via-cuts-9-refused {just past 8} -body {
    refused via_cuts9 {selda::via li1 met1 -at {0 0} -cuts 9}
} -match glob -result {selda::via: *-cuts '9'*}

# --------------------------------------------------------------------------
#  selda::cell
# --------------------------------------------------------------------------

tcltest::test cell-nokit22-refused {no recipe} -body {
    refused cell_nokit {selda::cell nokit22}
} -match glob -result {selda::cell: *'nokit22'*}

tcltest::test cell-d3l22-drive-3-refused {no such drive} -body {
    refused cell_drive3 {selda::cell d3l22 -drive 3}
} -match glob -result {selda::cell: *-drive 3*}

tcltest::test cell-d3l22-drive-1-ports {ports in name order} -body {
    dict get [selda::cell d3l22 -drive 1] ports
} -result {A B VGND VNB VPB VPWR Y}

tcltest::test cell-d3lreg-rd0-ports {a base name with an underscore} -body {
    dict get [selda::cell d3lreg_rd0 -drive 1] ports
} -result {D0 D1 KI KO Q0 Q1 RST VGND VNB VPB VPWR}

tcltest::test cell-trailing-underscore-refused {no empty part in a base name} -body {
    refused cell_underscore {selda::cell d3lreg_}
} -match glob -result {selda::cell: *'d3lreg_'*}

tcltest::test cell-d3lreg-reset-one-refused {no such reset} -body {
    refused d3lreg_reset {::selda::cells::d3lreg -reset one}
} -match glob -result {selda::d3lreg: *-reset 'one'*}

# --------------------------------------------------------------------------
#  selda::rules::locals
# --------------------------------------------------------------------------

tcltest::test rules-locals-derived {pc_y2 and m1_w from their rules} -body {
    apply {{} {
        selda::rules::locals
        list $pc_y2 $m1_w $licon $gap
    }}
} -match numbers -result {1.245 0.23 0.17 0.05}

tcltest::test rules-locals-stay-in-the-caller {nothing is set globally} -body {
    apply {{} {selda::rules::locals}}
    info exists ::pc_y2
} -result 0

# --------------------------------------------------------------------------
#  selda::template::output_strip
# --------------------------------------------------------------------------

tcltest::test output-strip-side-nokit-refused {-side is left or right} -body {
    refused strip_side {
        set n [selda::fet N -type nfet_01v8 -w 0.36 -nf 1 -sc 1 -gate none]
        set p [selda::fet P -type pfet_01v8_hvt -w 0.42 -nf 1 -sc 1 -gate none -at {0 1.485}]
        selda::template::output_strip -n $n -p $p -side nokit -width 1.38
    }
} -match glob -result {painted, then: selda::output_strip: -side 'nokit'*}

tcltest::test output-strip-right-edge {the strip ends 0.085 inside the right side} -body {
    drawn strip_right {
        set n [selda::fet N -type nfet_01v8 -w 0.36 -nf 1 -sc 1 -gate none]
        set p [selda::fet P -type pfet_01v8_hvt -w 0.42 -nf 1 -sc 1 -gate none -at {0 1.485}]
        selda::template::output_strip -n $n -p $p -side right -width 1.38
    }
} -match numbers -result {1.125 0.01 1.295 1.865}

# --------------------------------------------------------------------------
#  The request's session, as written
# --------------------------------------------------------------------------
# The views go to a folder of the test's own, so that build/ is left as make
# views wrote it.

tcltest::test session-request-lines {the request's lines, with 0 0 for x y} -setup {
    set saved $::selda::build
    set ::selda::build [tcltest::makeDirectory session_build]
    selda::fresh session
} -body {
    selda::fet n -type nfet_01v8 -w 0.36 -l 0.15 -nf 2 -shared drain
    selda::fet p -type pfet_01v8_hvt -w 0.42 -l 0.15 -nf 3
    selda::tap ntap -width 1.2 ; selda::ring ptap -around cellbox
    selda::via li1 met2 -at {0 0} -cuts 2
    selda::cell d3l34w22 -drive 1 ; selda::views d3l34w22
    lmap view {mag gds lef spice} {file isfile [file join $::selda::build $view d3l34w22_1.$view]}
} -cleanup {
    set ::selda::build $saved
    tcltest::removeDirectory session_build
} -result {1 1 1 1}

tcltest::test views-base-name-of-two-drives-refused {two drives drawn: both named} -setup {
    selda::fresh viewsbase_1
    selda::fresh viewsbase_2
} -body {
    selda::views viewsbase
} -returnCodes error -result {selda::views: 'viewsbase' is drawn in drives viewsbase_1, viewsbase_2; name one}

tcltest::test views-base-name-none-refused {no drive drawn} -body {
    selda::views nokit
} -returnCodes error -result {selda::views: no cell 'nokit' in this session}

tcltest::test views-base-name-prefix-not-taken {viewsbase_1x is no drive of viewsbase} -setup {
    selda::fresh viewsprefix_1x
} -body {
    selda::views viewsprefix
} -returnCodes error -result {selda::views: no cell 'viewsprefix' in this session}

# --------------------------------------------------------------------------
#  The written GDS of d3l22_1: hd's full-width extents
# --------------------------------------------------------------------------

tcltest::test gds-standardc-is-cell-box {areaid.standardc 81/4} -body {
    extent 81/4
} -match numbers -result {0 0 2.76 2.72}

tcltest::test gds-nsdm-full-width {nsdm 93/44} -body {
    extent 93/44
} -match numbers -result {0 -0.19 2.76 1.015}

tcltest::test gds-psdm-full-width {psdm 94/20} -body {
    extent 94/20
} -match numbers -result {0 1.355 2.76 2.91}

tcltest::test gds-hvtp-full-width {hvtp 78/44} -body {
    extent 78/44
} -match numbers -result {0 1.25 2.76 2.72}

tcltest::test gds-nwell-extent {nwell 64/20} -body {
    extent 64/20
} -match numbers -result {-0.19 1.305 2.95 2.91}

# --------------------------------------------------------------------------
#  selda::gds::shapes on bad input
# --------------------------------------------------------------------------

tcltest::test gds-missing-file-refused {no such file} -body {
    selda::gds::shapes [cases nokit.gds]
} -returnCodes error -match glob -result {selda::gds: no file *}

tcltest::test gds-missing-structure-refused {no such structure} -body {
    selda::gds::shapes [file join $::selda::home build gds d3l22_1.gds] nokit
} -returnCodes error -match glob -result {selda::gds: * has no structure nokit}

tcltest::test gds-head-30-bytes-refused {the first 30 bytes of a GDS} -body {
    selda::gds::shapes [cases gds_head30.bin]
} -returnCodes error -match glob -result {selda::gds: *}

tcltest::test gds-text-file-refused {a text file} -body {
    selda::gds::shapes [cases gds_text.txt]
} -returnCodes error -match glob -result {selda::gds: *}

tcltest::test gds-zeros-refused {a record length of 0} -body {
    selda::gds::shapes [cases gds_zeros.bin]
} -returnCodes error -match glob -result {selda::gds: * garbled *}

tcltest::test gds-cut-in-structure-refused {cut inside the first XY record} -body {
    selda::gds::shapes [cases gds_cut150.bin]
} -returnCodes error -match glob -result {selda::gds: *}

# --------------------------------------------------------------------------
#  selda::template::pin: hd track crossings
# --------------------------------------------------------------------------
# Tracks x = 0.23 + 0.46 i, y = 0.17 + 0.34 j

tcltest::test pin-on-crossing-accepted {covers 0.23, 0.17} -body {
    accepted pin_on {selda::template::pin P {0.15 0.10 0.31 0.24}}
} -result painted

tcltest::test pin-edge-on-crossing-accepted {corner on 0.23, 0.17} -body {
    accepted pin_edge {selda::template::pin P {0.06 0.0 0.23 0.17}}
} -result painted

tcltest::test pin-right-of-track-refused {x from 0.235} -body {
    refused pin_right {selda::template::pin P {0.235 0.10 0.405 0.24}}
} -match glob -result {selda: *pin P *covers no crossing*}

tcltest::test pin-left-of-track-refused {x to 0.225} -body {
    refused pin_left {selda::template::pin P {0.055 0.10 0.225 0.24}}
} -match glob -result {selda: *pin P *covers no crossing*}

tcltest::test pin-above-track-refused {y from 0.175} -body {
    refused pin_above {selda::template::pin P {0.15 0.175 0.31 0.345}}
} -match glob -result {selda: *pin P *covers no crossing*}

tcltest::test pin-below-track-refused {y to 0.165} -body {
    refused pin_below {selda::template::pin P {0.15 -0.005 0.31 0.165}}
} -match glob -result {selda: *pin P *covers no crossing*}

tcltest::cleanupTests
