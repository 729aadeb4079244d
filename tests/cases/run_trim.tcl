set here [file dirname [file normalize [info script]]]
source [file join $here .. .. trim trim.tcl]
source [file join $here comparator.tcl]
source [file join $here readers.tcl]

# offset0 step sigma seed ?reader? ?option value ...?
lassign $argv offset0 step sigma seed reader
set options [lrange $argv 5 end]
comparator::setup $offset0 $step $sigma $seed
if {$reader eq ""} {
    set reader none
}

# A failed search prints its error code and exits 1.
set status [catch {trim::search [list readers::$reader] {*}$options} result details]
dict for {code tally} [trim::counts] {
    puts "count $code [lindex $tally 0] [lindex $tally 1]"
}
puts "reads $readers::reads"
if {$status} {
    puts "errorcode [dict get $details -errorcode]"
    puts "message $result"
    exit 1
}
puts "status [trim::status]"
puts "code $result"
