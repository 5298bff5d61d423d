# ==========================================================================
#  run.tcl : runs the unit tests inside Magic
# ==========================================================================
# Magic batch: magic -dnull -noconsole -rcfile sky130A.magicrc tests/run.tcl
# Sources every tests/*.test in this interpreter; exits 1 when a test fails,
# a file stops with an error, or no test ran.
# TCLTEST_OPTIONS passes tcltest options, e.g. '-constraints knownMiss'.

set status [catch {
    # Counts (Magic renames clock)
    namespace eval selda::unit {
        variable count [dict create Total 0 Passed 0 Skipped 0 Failed 0]
        variable stopped {}
        variable start [::tcl::clock::milliseconds]
    }
    package require tcltest 2.5
    set here [file dirname [file normalize [info script]]]

    # Options first, not Magic's argv
    tcltest::configure -testdir $here

    source [file join $here .. selda.tcl]
    drc off

    # Totals before each reset
    proc tcltest::cleanupTestsHook {} {
        foreach key {Total Passed Skipped Failed} {
            dict incr ::selda::unit::count $key $::tcltest::numTests($key)
        }
    }

    # Every test file
    foreach file [lsort [glob -nocomplain -directory $here *.test]] {
        if {[catch {uplevel #0 [list source $file]} message]} {
            lappend ::selda::unit::stopped [file tail $file]
            puts stderr "run.tcl: [file tail $file] stopped: $message"
        }
        # Counts of a stopped file
        if {$::tcltest::numTests(Total) > 0} {
            tcltest::cleanupTests
        }
    }

    # One-line total
    dict with selda::unit::count {}
    set seconds [format %.1f [expr {([::tcl::clock::milliseconds] - $selda::unit::start) / 1000.0}]]
    set stopped [llength $selda::unit::stopped]
    puts "unit: $Total tests, $Passed passed, $Skipped skipped, $Failed failed,\
        $stopped files stopped, $seconds s"
    set failed [expr {$Failed > 0 || $Passed + $Failed == 0 || $stopped > 0}]
} message options]

# Exit status
if {$status} {
    puts stderr "run.tcl: [dict get $options -errorinfo]"
    exit 1
}
if {$failed} {
    exit 1
}
quit -noprompt
