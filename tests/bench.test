# ==========================================================================
#  bench.test : the least on-current ratio picked by bench/fets.sp
# ==========================================================================
package require tcltest
namespace import -force ::tcltest::*

# Deck: the control block of fets.sp, each measured ratio replaced by a given number
proc fets_with {values {drop ""}} {
    set channel [open [file join $::selda::home bench fets.sp]]
    set text [read $channel]
    close $channel
    regexp {\.control\n(.*)\.endc} $text -> control
    set lines {"fets worst-ratio test" "R1 a 0 1k" "V1 a 0 1" ".control" "op"}
    set index 0
    foreach line [split $control \n] {
        if {$line eq "op"} {
            continue
        }
        if {[regexp {^let (ratio_\S+) = i\(} $line -> name]} {
            if {$name ne $drop} {
                lappend lines "let $name = [lindex $values $index]"
            }
            incr index
            continue
        }
        lappend lines $line
    }
    lappend lines ".endc" ".end"
    set path [file join [temporaryDirectory] fets_[pid]_[incr ::fets_runs].sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    file delete $path
    if {![regexp {ion_ratio_worst = (\S+)} $output -> worst]} {
        return "no figure"
    }
    return $worst
}

set fets_runs 0
set ones [lrepeat 14 0.95]

test fets-worst-first "the least ratio is found in the first place" -body {
    fets_with [lreplace $ones 0 0 0.91]
} -result 0.91

test fets-worst-last "the least ratio is found in the last place" -body {
    fets_with [lreplace $ones 13 13 0.91]
} -result 0.91

test fets-worst-two-orders "two unequal ratios give the same worst in both orders" -body {
    list [fets_with [lreplace [lreplace $ones 3 3 0.899] 9 9 0.93]] \
         [fets_with [lreplace [lreplace $ones 3 3 0.93] 9 9 0.899]]
} -result {0.899 0.899}

test fets-worst-missing "a ratio that is never set counts as 0, not as a pass" -body {
    fets_with $ones ratio_fet_p_nf4_split
} -result 0

cleanupTests
