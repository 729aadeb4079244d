# The production trim procedure run against the comparator group in ngspice.

source [file join [file dirname [info script]] comparator.tcl]
source [file join [file dirname [info script]] .. .. trim trim.tcl]

namespace eval ::trimming {}

# Opens the session, adds the estimated noise scaled by noise_scale to every decision, and
# leaves the chosen code set with the noise taken out again. The session stays open for the
# caller, whose residual then runs on the same transient and time step as the counts.
proc ::trimming::run {folder header netlist vdd {noise_scale 1.0}} {
    set density [comparator::noise_density $folder $header $netlist]
    set handle [comparator::open $folder $header $netlist $vdd]
    set sigma [comparator::noise_sigma $density [comparator::integration_time $handle]]
    comparator::set_noise $handle [expr {$sigma * $noise_scale}]
    set code [trim::search [list comparator::reader $handle]]
    comparator::set_noise $handle 0
    comparator::set_code $handle $code
    set unresolved [expr {[trim::status] eq "unresolved"}]
    return [dict create handle $handle code $code sigma $sigma unresolved $unresolved]
}
