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

# the tracks and the outer-track Via1 check are the library's, in flow/
proc stage {name {script ""}} {
  global here times
  if {$script eq ""} {
    set script $here/$name.tcl
  }
  set start [clock milliseconds]
  uplevel #0 [list source $script]
  lappend times $name [expr {([clock milliseconds] - $start) / 1000.0}]
}

stage read
stage floorplan
stage make_tracks $root/flow/make_tracks.tcl
foreach name {tapcell pdn pins place fill route} {
  stage $name
}
stage access $root/flow/check_outer_via1.tcl
stage antenna
stage write

set total 0
foreach {name seconds} $times {
  puts [format "stage %-12s %7.2f s" $name $seconds]
  set total [expr {$total + $seconds}]
}
puts [format "stage %-12s %7.2f s on %d cores" openroad $total $cores]
