read_db $::env(FLOW_RESULTS)/6_final.odb
write_cdl -masters [list $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice] $::env(FLOW_CDL)
