# Command benches without the kit's buffers

The first noise, trim_search and calibration runs stopped at "unknown subckt ... sky130_fd_sc_hd__buf_2". A command bench gets only the cells named in its `cell` list in $SIGNOFF_NETLIST, and the bench fixture drives the stage's logic pins through kit buffers that no listed cell contains. sky130_fd_sc_hd__buf_1 and sky130_fd_sc_hd__buf_2 are now in the `cell` list of each command bench.
