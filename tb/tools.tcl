# Running tools from the project's Tcl scripts (tb/logic.tcl, flow/flow.tcl). Each script sets
# ::script_name for its messages and defines `figure` for the lines that its logs hold.

proc fail {message} {
    puts stderr "$::script_name: $message"
    exit 1
}

# run a tool, keep its output in a log, fail on a non-zero exit; returns the log
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[lindex $args 0] failed (see $log): [lindex [split $message \n] 0]"
    }
    return [slurp $log]
}

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# a figure of a log, or exit 1
proc read_figure {text name log} {
    if {[catch {figure $text $name} message]} {fail "$log: $message"}
    return $message
}

proc need {tool} {
    if {[auto_execok $tool] eq ""} {fail "$tool is not on PATH"}
}
