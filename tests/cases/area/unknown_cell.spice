* unknown_cell.spice    a standard cell the kit does not have
.subckt unknown_cell a vdd vss
xb  a vss vss vdd vdd a sky130_fd_sc_hd__buf_99
.ends unknown_cell
