# A first placement without the ports tells the pin placer where each net's cells sit
global_placement -skip_io -density [expr {$utilisation + 0.1}]
place_pins -hor_layers Metal3 -ver_layers Metal2
