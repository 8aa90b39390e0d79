# Capacitance only, flat, with the ports in the layout's order.
set cell $::env(CELL)
drc off
gds read $cell.gds
load $cell
select top cell

extract no resistance
extract do local
extract all

ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ${cell}_magic.spice
quit -noprompt
