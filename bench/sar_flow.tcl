# The SAR logic through the stock OpenROAD flow, timed at its slow and fast Liberty corners.

source [file join [file dirname [info script]] lib logic.tcl]

set folder $env(SIGNOFF_DIR)
set places [logic::flow $folder]

foreach corner {slow fast} {
    set slack($corner) [logic::slacks [logic::timing $places $corner $folder]]
}
set violations [logic::route_violations [file join [dict get $places reports] 5_route_drc.rpt]]

foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [dict get $slack($corner) setup]"
}
foreach corner {slow fast} {
    puts "hold_slack_${corner}_ns = [dict get $slack($corner) hold]"
}
puts "route_violations = $violations"
