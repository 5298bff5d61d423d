# ==========================================================================
#  make_case.tcl : builds a test database for check_block.tcl
# ==========================================================================
# OpenROAD batch, names from the environment. CASE_VERILOG (top CASE_TOP) is
# linked with the kit's and the library's LEF, or the routed CASE_FROM is
# read. The nets of CASE_UNROUTED lose their wires, the pairs of master and
# name in CASE_EXTRA are added unconnected, the instances of CASE_TOUCHED are
# set dont_touch, and CASE_DB is written.

set status [catch {
    set root [file normalize [file join [file dirname [info script]] .. .. ..]]
    set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    set unrouted [expr {[info exists env(CASE_UNROUTED)] ? $env(CASE_UNROUTED) : {}}]
    set extra [expr {[info exists env(CASE_EXTRA)] ? $env(CASE_EXTRA) : {}}]
    set touched [expr {[info exists env(CASE_TOUCHED)] ? $env(CASE_TOUCHED) : {}}]

    # Design
    if {[info exists env(CASE_FROM)]} {
        read_db $env(CASE_FROM)
    } else {
        read_lef [file join $kit techlef sky130_fd_sc_hd__nom.tlef]
        read_lef [file join $kit lef sky130_fd_sc_hd.lef]
        foreach lef [lsort [glob [file join $root lef *.lef]]] {
            read_lef $lef
        }
        read_verilog $env(CASE_VERILOG)
        link_design $env(CASE_TOP)
    }
    set block [ord::get_db_block]
    set db [ord::get_db]

    # Stand-in routes
    # Each net gets one met1 segment. The check looks for a wire and not at
    # its shape, so no placement or router is needed.
    if {![info exists env(CASE_FROM)]} {
        set layer [[ord::get_db_tech] findLayer met1]
        set encoder [odb::dbWireEncoder]
        foreach net [$block getNets] {
            if {[$net getSigType] in {POWER GROUND}} { continue }
            $encoder begin [odb::dbWire_create $net]
            $encoder newPath $layer ROUTED
            $encoder addPoint 0 0
            $encoder addPoint 1000 0
            $encoder end
        }
    }

    # Wires taken out
    foreach name $unrouted {
        set net [$block findNet $name]
        if {$net eq "NULL" || [$net getWire] eq "NULL"} { error "no routed net $name" }
        odb::dbWire_destroy [$net getWire]
    }

    # Instances added
    foreach {master name} $extra {
        set cell [$db findMaster $master]
        if {$cell eq "NULL"} { error "no master $master" }
        odb::dbInst_create $block $cell $name
    }

    # Instances kept from the flow's changes
    foreach name $touched {
        set inst [$block findInst $name]
        if {$inst eq "NULL"} { error "no instance $name" }
        $inst setDoNotTouch 1
    }

    write_db $env(CASE_DB)
} message options]

if {$status} {
    puts stderr "make_case: [dict get $options -errorinfo]"
    exit 1
}
