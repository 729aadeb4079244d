# Production trim through the transistor converter, reading DATA[7] with shorted inputs,
# then the converter's own offset at the chosen code.

source [file join [file dirname [info script]] lib trimming.tcl]
source [file join [file dirname [info script]] lib converter.tcl]

set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)
set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 1}]

# NOISE
# The converter's comparator is silent in transient, so its .noise estimate is added to the
# shorted input of each conversion as a seeded Gaussian draw.
set density [comparator::noise_density $folder $header $netlist]
set group [comparator::open $folder $header $netlist $vdd]
set sigma [comparator::noise_sigma $density [comparator::integration_time $group]]
comparator::close $group
expr {srand($seed)}

proc gaussian {sigma} {
    set u [expr {1.0 - rand()}]
    return [expr {$sigma * sqrt(-2.0 * log($u)) * cos(6.283185307179586 * rand())}]
}

# READER
# A change of the trim pins can fall inside a conversion, so the first conversion after it
# is dropped, as a tester would.
set converter [converter::open_session $folder $header $netlist $vdd]

proc read_msb {code count} {
    global converter sigma
    converter::set_trim $converter $code
    set levels {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend levels [gaussian $sigma]
    }
    return [lrange [converter::msb_decisions converter $levels] 1 end]
}

set code [trim::search read_msb]
set unresolved [expr {[trim::status] eq "unresolved"}]

# OFFSET AT THE CHOSEN CODE
# Input at which DATA[7] changes, noise off, by bisection from +-8 mV to 0.03 mV
converter::set_trim $converter $code
converter::msb_decisions converter {0.0}
set low -0.008
set high 0.008
if {[converter::msb_decisions converter [list $low]] != 0 || [converter::msb_decisions converter [list $high]] != 1} {
    error "the converter's offset at trim code $code lies outside +-8 mV"
}
for {set step 0} {$step < 9} {incr step} {
    set middle [expr {($low + $high) / 2.0}]
    if {[converter::msb_decisions converter [list $middle]]} {
        set high $middle
    } else {
        set low $middle
    }
}
converter::close_session $converter

puts "trim_code = $code"
puts "trim_unresolved = $unresolved"
puts "noise_uv = [format %.1f [expr {$sigma * 1e6}]]"
puts "conversions = [dict get $converter next]"
puts "converter_offset_mv = [format %.3f [expr {($low + $high) / 2.0 * 1e3}]]"
