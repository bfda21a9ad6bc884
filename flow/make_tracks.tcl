# Routing tracks on the cells' grid: 0.48 um across (the site's width) and 0.42 um up
# (a ninth of the row), counted from the first row's origin; the top metals as the platform has them.
set block [ord::get_db_block]
set die [$block getDieArea]
set row [lindex [$block getRows] 0]
lassign [$row getOrigin] row_x row_y
set dbu [$block getDefUnits]
set x_pitch 0.48
set y_pitch 0.42
set x_offset [expr {fmod(($row_x - [$die xMin]) / double($dbu), $x_pitch)}]
set y_offset [expr {fmod(($row_y - [$die yMin]) / double($dbu), $y_pitch)}]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
