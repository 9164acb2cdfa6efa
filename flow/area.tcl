# the routed block's area: its core outline and the cells placed in it, fill, taps and decaps apart
read_db $::env(RESULTS_DIR)/6_final.odb
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDefUnits]
set core_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set cells 0
set fill 0
set cell_um2 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set name [$master getName]
    if {[regexp {__(fill|tapvpwrvgnd|decap|fakediode)_} $name]} { incr fill; continue }
    incr cells
    set cell_um2 [expr {$cell_um2 + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set die [$block getDieArea]
puts "area_um2 = [format %.1f [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]"
puts "core_um2 = [format %.1f $core_um2]"
puts "cell_area_um2 = [format %.1f $cell_um2]"
puts "cells = $cells"
puts "fill_cells = $fill"
