# check_antennas lists a net with no gate pin but judges nothing on it, and a LEF without antenna
# data leaves every net so. We count the nets that reach a gate pin and require the report to
# judge each of them, so that missing antenna data fails here rather than passing quietly.
set gated 0
set signals 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ne "SIGNAL"} {
    continue
  }
  incr signals
  foreach iterm [$net getITerms] {
    if {[[$iterm getMTerm] hasDefaultAntennaModel]} {
      incr gated
      break
    }
  }
}

set violations [check_antennas -verbose -report_file $run/antenna.rpt]

set report [open $run/antenna.rpt]
set judged 0
set net ""
foreach line [split [read $report] "\n"] {
  if {[regexp {^Net: (\S+)} $line -> name]} {
    set net $name
  } elseif {$net ne "" && [regexp {^\s+Pin: } $line]} {
    incr judged
    set net ""
  }
}
close $report

puts [join [list "antenna: $gated of $signals signal nets reach a gate pin," \
  "check_antennas judged $judged and found $violations violations"]]
if {$judged != $gated} {
  error "check_antennas judged $judged nets, but $gated reach a gate pin"
}
if {$gated == 0} {
  error "no net reaches a gate pin with antenna data, so check_antennas judged nothing"
}
if {$violations} {
  error "check_antennas found $violations antenna violations, listed in $run/antenna.rpt"
}
