# the kit's settings first, then the project's symbols and the bench templates' symbols
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set, so the kit's xschemrc cannot be found"
  exit 1
}
if {[info exists env(PDK)] && $env(PDK) ne {}} {
  set project_pdk $env(PDK)
} else {
  set project_pdk sky130A
}
source $env(PDK_ROOT)/$project_pdk/libs.tech/xschem/xschemrc

set project_xschem [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$project_xschem
append XSCHEM_LIBRARY_PATH :[file normalize $project_xschem/../cace/templates]
set XSCHEM_START_WINDOW $project_xschem/potentiostat.sch
