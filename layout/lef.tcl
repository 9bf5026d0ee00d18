# ---------------------------------------------------------------------------
# lef.tcl : writes a drawn block's LEF with Magic
# ---------------------------------------------------------------------------
# The GDS labels come in as plain labels, so they are made ports first.
set cell $env(CELL)
gds read build/gds/$cell.gds
load $cell
select top cell
port makeall

# A kit tap cell drawn flat brings its own boundary, which Magic would
# take for the block's size, so it is dropped and the drawn box counts.
property FIXED_BBOX {}
file mkdir build/lef
lef write build/lef/$cell.lef -toplayer
quit -noprompt
