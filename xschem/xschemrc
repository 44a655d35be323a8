# UPCLAT xschem set-up

# Check the PDK install
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set"
  exit 1
}
set upclat_pdk_xschem $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem
if {![file exists $upclat_pdk_xschem/sg13g2_pr/sg13_lv_nmos.sym]} {
  puts stderr "xschemrc: no sg13g2_pr symbols under $upclat_pdk_xschem"
  exit 1
}

# Load the PDK set-up
# The PDK's xschemrc builds its paths from env(PDK), which a shell set up for
# another PDK may carry, so it is pinned here.
set env(PDK) ihp-sg13g2
source $upclat_pdk_xschem/xschemrc

# Add the cell library
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
