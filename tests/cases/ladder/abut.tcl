# Ladders abutted with the delay line cells and a mux leaf, flat

# Place the built cells side by side
cellname rename (UNNAMED) ladder_abut
load ladder_abut
set x 0
foreach cell {uwb_inverter uwb_ladder_series uwb_mux_leaf uwb_delay_cell uwb_ladder_shunt uwb_inverter} {
    box values ${x}um 0 ${x}um 0
    getcell build/mag/$cell.mag
    set width [lindex [split [exec grep ^width build/footprint/$cell.tcl]] 1]
    set x [expr {$x + $width}]
}

# Flatten for the DRC deck and write the GDS
select top cell
flatten ladder_abut_flat
load ladder_abut_flat
file mkdir build/test_ladder/gds
gds write build/test_ladder/gds/ladder_abut_flat.gds
quit -noprompt
