global_placement -density [expr {$utilisation + 0.1}]
detailed_placement
check_placement -verbose
