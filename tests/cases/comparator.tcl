namespace eval comparator {
    variable offset0 0.0
    variable step 1.0
    variable sigma 1.0
    variable spare {}
}

proc comparator::setup {offset0 step sigma seed} {
    variable spare
    set comparator::offset0 $offset0
    set comparator::step $step
    set comparator::sigma $sigma
    set spare {}
    expr {srand($seed)}
}

# Box-Muller, keeping the second value of each pair
proc comparator::gauss {} {
    variable spare
    if {$spare ne ""} {
        set value $spare
        set spare {}
        return $value
    }
    set u [expr {1.0 - rand()}]
    set angle [expr {2.0 * acos(-1) * rand()}]
    set radius [expr {sqrt(-2.0 * log($u))}]
    set spare [expr {$radius * sin($angle)}]
    return [expr {$radius * cos($angle)}]
}

proc comparator::offset {code} {
    variable offset0
    variable step
    return [expr {$offset0 + $step * ($code + 0.5)}]
}

# Shorted inputs: a decision is 1 when the input noise exceeds the offset.
proc comparator::read {code count} {
    variable sigma
    set offset [offset $code]
    set decisions {}
    for {set i 0} {$i < $count} {incr i} {
        lappend decisions [expr {$sigma * [gauss] - $offset > 0 ? 1 : 0}]
    }
    return $decisions
}
