# Fast-line driver

# Keep the named buf_4 through buffer removal and sizing, so that the netlist and the d_cosim
# view of the macro switch the ring with the same cell
set_dont_touch [get_cells u_fast_driver]
