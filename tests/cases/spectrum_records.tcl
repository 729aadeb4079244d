# Quantised tones about mid-scale, each a bin (which may lie above N/2) and an amplitude in codes.
proc tones {length parts} {
    set pi [expr {acos(-1)}]
    set codes {}
    for {set index 0} {$index < $length} {incr index} {
        set value 128.0
        foreach {bin amplitude} $parts {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $index / $length)}]
        }
        lappend codes [expr {min(255, max(0, int(floor($value))))}]
    }
    return $codes
}

proc save {path codes} {
    set handle [open $path w]
    puts $handle [join $codes \n]
    close $handle
}
