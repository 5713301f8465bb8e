# AQUIT xschem setup, for use with --rcfile

set aquit_xschem_dir [file dirname [file normalize [info script]]]
set aquit_root [file dirname $aquit_xschem_dir]

# kit setup
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  error "PDK_ROOT is not set"
}
# The kit rc builds its paths from env(PDK), which may name another kit.
set env(PDK) ihp-sg13g2
# The kit rc reads env(PWD), which a shell sets and make or a plain exec may not.
if {![info exists env(PWD)] || $env(PWD) eq {}} {
  set env(PWD) [pwd]
}
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# project cells
append XSCHEM_LIBRARY_PATH :$aquit_xschem_dir

# netlists stay out of the source tree
set netlist_dir $aquit_root/build/netlist
