# ============================================================================
# xschemrc  zatrim schematics on the SG13G2 kit
# ============================================================================

source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
