set cell $::env(CELL)
file mkdir build/gds build/lef

# LOAD
path search build/mag
load $cell
select top cell

# GDS
gds write build/gds/$cell.gds

# LEF
# Rails and pins keep their full shapes; everything else becomes obstruction.
lef write build/lef/$cell.lef

quit -noprompt
