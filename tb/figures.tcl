# Figures from the logs of the logic testbench: "name = integer" lines.

# the value of the one line "name = N"; none, two, or a value that is not an integer is an error
proc figure {text name} {
    set count [regexp -all -line "^$name = " $text]
    set values [regexp -all -inline -line "^$name = (-?\[0-9\]+)\$" $text]
    if {$count != 1 || [llength $values] != 2} {
        error "no single '$name = N' line"
    }
    return [lindex $values 1]
}

# the largest of the lock_cycles_CASE lines; every such line must hold an integer
proc worst_lock {text} {
    set lines [regexp -all -line {^lock_cycles_\S+ = } $text]
    set cycles {}
    foreach {all value} [regexp -all -inline -line {^lock_cycles_\S+ = ([0-9]+)$} $text] {
        lappend cycles $value
    }
    if {$lines == 0 || [llength $cycles] != $lines} {
        error "lock_cycles lines missing or garbled"
    }
    return [tcl::mathfunc::max {*}$cycles]
}
