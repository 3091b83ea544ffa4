# =============================================================================
# xschemrc  project symbol search path over the SKY130 setup
# =============================================================================

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/cells
set top_is_subckt 1
set undo_type memory
