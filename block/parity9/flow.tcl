# parity9 on FrillSite rows, from the netlist to the routed database

set here [file dirname [file normalize [info script]]]
set root [file normalize $here/../..]
set build $root/build/block
set run $build/flow
file mkdir $run
source $build/template.tcl

# nproc rather than cpu_count, because it follows the CPU affinity that CI may set
set cores [exec nproc]
set_thread_count $cores
set times {}

proc stage {name} {
  global here times
  set start [clock milliseconds]
  uplevel #0 [list source $here/$name.tcl]
  lappend times $name [expr {([clock milliseconds] - $start) / 1000.0}]
}

foreach name {read floorplan make_tracks tapcell pdn pins place fill route access write} {
  stage $name
}

set total 0
foreach {name seconds} $times {
  puts [format "stage %-12s %7.2f s" $name $seconds]
  set total [expr {$total + $seconds}]
}
puts [format "stage %-12s %7.2f s on %d cores" openroad $total $cores]
