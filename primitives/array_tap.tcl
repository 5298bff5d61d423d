# ==========================================================================
#  array_tap.tcl : tap strips and rings with their FETs, neighbours mirrored
# ==========================================================================
set index 0
set x 0.0
foreach polarity {p n} {
    set extents {}
    foreach shape {tap ring tap ring} flip {0 1 0 1} {
        incr index
        if {$shape eq "tap"} {
            set ports [selda::test::fet_block $polarity 1 drain $x $flip "" 1.2]
        } else {
            set ports [selda::test::ring_block $polarity $x $flip]
        }
        selda::test::label_ports $ports {D G S} $index
        if {$flip == 0 && $shape eq "tap" && $extents eq ""} {
            selda::label_port B[string toupper $polarity] {*}[dict get $ports B]
        }
        lappend extents [selda::rect_i [dict get $ports extent]]
        set x [expr {[lindex [dict get $ports extent] 2] + [selda::rule diff_space]}]
    }

    # One well under the pfet family, then its spacing to the nfet family (difftap.9)
    if {$polarity eq "p"} {
        set well [selda::grow [selda::union $extents] [selda::i [selda::rule nwell_pdiff_enc]]]
        selda::paint_i nwell $well
        set x [expr {[selda::um [lindex $well 2]] + [selda::rule nwell_ndiff_space]}]
    }
}
selda::test::boundary
