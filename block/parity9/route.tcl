# Signals stay off Metal1 and reach the Metal1 pins through Via1 only
set_routing_layers -signal Metal2-Metal4
global_route -congestion_iterations 50
detailed_route -droute_end_iter 64 -output_drc $run/route_drc.rpt -verbose 1

set markers [open $run/route_drc.rpt]
set violations [regexp -all -line {^\s*violation type} [read $markers]]
close $markers
if {$violations} {
  error "detailed routing left $violations violations, listed in $run/route_drc.rpt"
}
