# ==========================================================================
#  met1_free.tcl : free share of a cell's inner met1 tracks
# ==========================================================================
# Usage: tclsh scripts/met1_free.tcl LEF [CELL ...]
# Prints "CELL met1_free_pct = N" for each CELL, or for every macro of LEF.
#
# The hd met1 tracks run horizontally at y = 0.17 + 0.34 j (make_tracks.tcl
# of the sky130hd platform, and the met1 PITCH and OFFSET of the kit's tech
# LEF). A 2.72 um row holds j = 0 to 7, and tracks 0 and 7 lie under the
# rails, so the six inner tracks j = 1 to 6 are measured. A point x of a
# track is free when a met1 square of the minimum width (0.14, m1.1) centred
# on it keeps the met1 spacing (0.14, m1.2) from every met1 shape of the
# macro, PIN ports and OBS alike. The free share is the free length of the
# six tracks over six times the cell width.
#
# The square is the shortest wire piece, not a cut across a longer wire, and
# the spacing is taken along each axis, so a shape blocks every track centre
# within 0.21 of it in y, over its x extent widened by 0.21 on both sides.
# This reading gives the figures quoted for hd (fa_1 66%, dfxtp_1 80%), where
# a cut across a wire would give 66.8% and 80.7%. The 0.28 spacing of m1.3b
# needs a shape over 3 um wide both ways, which would block every inner
# track anyway.

namespace eval met1free {
    # Rules and tracks in nm
    variable pitch   340
    variable offset  170
    variable width   140
    variable spacing 140
    variable height  2720
    variable tracks  {1 2 3 4 5 6}

    # A LEF number on the 1 nm database grid
    variable number {-?[0-9]+(?:\.[0-9]{1,3})?}
}

# --------------------------------------------------------------------------
#  Reading the LEF
# --------------------------------------------------------------------------

proc met1free::lines {file} {
    if {![file isfile $file]} {
        return -code error "no LEF file $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

proc met1free::nm {value} {
    return [expr {round($value * 1000)}]
}

# Macro names in file order
proc met1free::macros {file} {
    set names {}
    foreach line [lines $file] {
        if {[regexp {^\s*MACRO\s+(\S+)\s*$} $line -> name]} {
            lappend names $name
        }
    }
    if {$names eq ""} {
        return -code error "no MACRO in $file"
    }
    return $names
}

# Size and met1 rectangles of one macro, in nm
proc met1free::macro {file cell} {
    variable number
    set rect_pattern "^RECT\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s*;$"
    set size_pattern "^SIZE\\s+($number)\\s+BY\\s+($number)\\s*;$"
    set origin_pattern "^ORIGIN\\s+($number)\\s+($number)\\s*;$"

    set inside 0
    set closed 0
    set geometry 0
    set layer ""
    set size {}
    set rects {}
    set index 0
    foreach line [lines $file] {
        incr index
        set statement [string trim [regsub {#.*} $line ""]]
        if {!$inside} {
            if {[regexp {^MACRO\s+(\S+)$} $statement -> name] && $name eq $cell} {
                set inside 1
            }
            continue
        }
        set where "$file line $index"

        # Macro end, sections, layers
        if {[regexp {^END\s+(\S+)$} $statement -> name] && $name eq $cell} {
            set closed 1
            break
        }
        if {$statement in {PORT OBS}} {
            set geometry 1
            set layer ""
            continue
        }
        if {[regexp {^END\M} $statement]} {
            set geometry 0
            set layer ""
            continue
        }
        if {[regexp {^MACRO\M} $statement]} {
            break
        }

        # Macro level: size and origin
        if {!$geometry} {
            if {[regexp {^SIZE\M} $statement]} {
                if {![regexp $size_pattern $statement -> x y]} {
                    return -code error "unparsed SIZE in $cell, $where: $statement"
                }
                set size [list [nm $x] [nm $y]]
            } elseif {[regexp {^ORIGIN\M} $statement]} {
                if {![regexp $origin_pattern $statement -> x y]} {
                    return -code error "unparsed ORIGIN in $cell, $where: $statement"
                }
                if {[nm $x] != 0 || [nm $y] != 0} {
                    return -code error "ORIGIN $x $y of $cell is not 0 0, $where"
                }
            }
            continue
        }

        # Geometry: met1 rectangles only
        if {[regexp {^LAYER\s+(\S+)(.*)$} $statement -> layer rest]} {
            if {$layer eq "met1" && [string trim $rest] ne ";"} {
                return -code error "unparsed LAYER statement in $cell, $where: $statement"
            }
            continue
        }
        if {[regexp {^VIA\M} $statement]} {
            return -code error "VIA in $cell is not read, $where: $statement"
        }
        if {$layer ne "met1" || $statement eq ""} {
            continue
        }
        if {[regexp {^POLYGON\M} $statement]} {
            return -code error "POLYGON on met1 in $cell is not read, $where"
        }
        if {![regexp $rect_pattern $statement -> x0 y0 x1 y1]} {
            return -code error "unparsed met1 statement in $cell, $where: $statement"
        }
        lappend rects [list [nm [expr {min($x0, $x1)}]] [nm [expr {min($y0, $y1)}]] \
                           [nm [expr {max($x0, $x1)}]] [nm [expr {max($y0, $y1)}]]]
    }

    # Completeness
    if {!$inside} {
        return -code error "no MACRO $cell in $file"
    }
    if {!$closed} {
        return -code error "no END $cell in $file"
    }
    if {$size eq ""} {
        return -code error "no SIZE for $cell in $file"
    }
    lassign $size cell_width cell_height
    variable height
    if {$cell_width <= 0} {
        return -code error "SIZE of $cell has no width in $file"
    }
    if {$cell_height != $height} {
        set um [format %.3f [expr {$cell_height / 1000.0}]]
        return -code error "$cell is $um um high, not one 2.72 um hd row, in $file"
    }
    return [dict create width $cell_width height $cell_height rects $rects]
}

# --------------------------------------------------------------------------
#  Free length
# --------------------------------------------------------------------------

# Free length of each inner track (nm) and the free share (percent)
proc met1free::share {cell_width rects} {
    variable pitch
    variable offset
    variable width
    variable spacing
    variable tracks
    set reach [expr {$spacing + $width / 2}]

    set free [dict create]
    set total 0
    foreach track $tracks {
        set y [expr {$offset + $pitch * $track}]

        # Blocked spans on this track
        set spans {}
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            if {$y <= $y0 - $reach || $y >= $y1 + $reach} {
                continue
            }
            set low  [expr {max(0, $x0 - $reach)}]
            set high [expr {min($cell_width, $x1 + $reach)}]
            if {$low < $high} {
                lappend spans [list $low $high]
            }
        }

        # Union of the spans
        set blocked 0
        set end 0
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span low high
            set low [expr {max($low, $end)}]
            if {$high > $low} {
                incr blocked [expr {$high - $low}]
                set end $high
            }
        }
        dict set free $track [expr {$cell_width - $blocked}]
        incr total [expr {$cell_width - $blocked}]
    }
    set percent [expr {100.0 * $total / ([llength $tracks] * $cell_width)}]
    return [dict create free $free percent $percent]
}

proc met1free::measure {file cell} {
    set macro [macro $file $cell]
    set result [share [dict get $macro width] [dict get $macro rects]]
    return [dict merge $macro $result [dict create cell $cell]]
}

# --------------------------------------------------------------------------
#  Command line
# --------------------------------------------------------------------------

proc met1free::main {arguments} {
    if {[llength $arguments] < 1} {
        return -code error "usage: tclsh met1_free.tcl LEF \[CELL ...\]"
    }
    set cells [lassign $arguments file]
    if {$cells eq ""} {
        set cells [macros $file]
    }

    # Every cell before any line, so that a failure prints nothing
    set report {}
    foreach cell $cells {
        set percent [dict get [measure $file $cell] percent]
        lappend report [format "%s met1_free_pct = %.1f" $cell $percent]
    }
    puts [join $report \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {met1free::main $::argv} message]} {
        puts stderr "met1_free: $message"
        exit 1
    }
}
