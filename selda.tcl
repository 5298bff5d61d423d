# ==========================================================================
#  selda.tcl : loads the selda package into Magic
# ==========================================================================
lappend auto_path [file join [file dirname [file normalize [info script]]] selda]
package require selda
