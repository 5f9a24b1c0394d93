# cgate.tcl: the flow's SYNTH_CANONICALIZE_TCL (Yosys, before flattening). The control's clock
# gate wisp_cgate becomes the kit's dlclkp_2, as in rtl/synth.tcl, instead of a latch and an
# AND that the flow would time as a gated clock of its own.
chtype -map wisp_cgate sky130_fd_sc_hd__dlclkp_2 t:wisp_cgate
select -assert-none t:wisp_cgate
