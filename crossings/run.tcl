#!/usr/bin/env tclsh
# Runs one bench at one crossing of the specification's ranges, outside CI, or sums the runs.
#   tclsh crossings/run.tcl BENCH CORNER   signoff sim at that corner; log in build/crossings
#   tclsh crossings/run.tcl summary        every row of every log, and exit 1 on a miss or a gap
# CROSSINGS_CONFIG and CROSSINGS_LOGS move the configuration and the logs (the tests use both).

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config crossings/lazor-crossings.toml
set logs build/crossings
if {[info exists env(CROSSINGS_CONFIG)]} {set config $env(CROSSINGS_CONFIG)}
if {[info exists env(CROSSINGS_LOGS)]} {set logs $env(CROSSINGS_LOGS)}

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

# name and temperature of each [[corner]] of the configuration itself
proc corners {config} {
    set f [open $config]
    set text [read $f]
    close $f
    set table {}
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]
                || ![regexp -line {^temp\s*=\s*(-?[0-9.]+)\s*$} $block -> temp]} {
            fail "$config: a corner without a name or a temperature"
        }
        dict set table $name $temp
    }
    if {[dict size $table] == 0} {fail "$config: no corner"}
    return $table
}

# rows that gate nothing at a crossing, by the configuration and its includes: those held at tt
# alone, and stretch rows
proc ungated_rows {config} {
    set rows {}
    set f [open $config]
    set text [read $f]
    close $f
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        set rows [ungated_rows $included]
    }
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} continue
        if {[regexp -line {^corners\s*=\s*\[\s*"tt"\s*\]} $block]} {
            dict set rows $name "held at tt alone"
        } elseif {[regexp -line {^stretch\s*=\s*true} $block]} {
            dict set rows $name "stretch"
        }
    }
    return $rows
}

proc read_log {log} {
    set f [open $log]
    set text [read $f]
    close $f
    return $text
}

proc run {config logs bench corner} {
    set table [corners $config]
    if {![dict exists $table $corner]} {fail "$corner is not a corner of $config"}
    file mkdir $logs
    set log $logs/$bench.$corner.txt
    set part $logs/$bench.$corner.part
    file delete $log $logs/$bench.$corner.failed

    # the commit, with a + where a simulated file differs from it
    set changed [exec git status --porcelain --untracked-files=no -- benches cells netlist model \
                     signoff crossings]
    set commit [exec git rev-parse --short HEAD][expr {$changed eq "" ? "" : "+"}]

    # One run a bench: the rows held at ss_hot and -40 C would otherwise run a second time at this
    # corner's process and supply with -40 C, which is no crossing.
    set temp [dict get $table $corner]
    set command [list signoff sim $config $bench --corner $corner --at temp=$temp \
                     --out $logs/$bench/$corner -j 1]
    set status [catch {exec /usr/bin/time -f "cpu_s = %U %S" {*}$command >& $part}]
    set text [read_log $part]
    set f [open $part a]
    puts $f "command = $command"
    puts $f "commit = $commit"
    close $f
    puts -nonewline $text

    # signoff sim exits 1 on a missed row too: a log is kept as the run's when every row it
    # printed was judged, and when it exited 0 or missed a row.
    set rows [regexp -all -inline -line {^row .*$} $text]
    set judged [regexp -all -inline -line {^row [^,]+, (?:met|missed) .*$} $text]
    set missed [regexp -all -line {^row [^,]+, missed } $text]
    if {[llength $rows] == 0 || [llength $judged] != [llength $rows] || ($status && !$missed)} {
        file rename -force $part $logs/$bench.$corner.failed
        fail "$bench at $corner: signoff sim failed or printed no row (see $logs/$bench.$corner.failed)"
    }
    file rename -force $part $log
}

proc summary {config logs} {
    set gaps 0
    set missed 0
    set ungated [ungated_rows $config]
    foreach corner [dict keys [corners $config]] {
        foreach bench $::benches {
            set log $logs/$bench.$corner.txt
            if {![file exists $log]} {
                if {[file exists $logs/$bench.$corner.failed]} {
                    puts "$bench $corner: failed (see $logs/$bench.$corner.failed)"
                } else {
                    puts "$bench $corner: no run"
                }
                incr gaps
                continue
            }
            set text [read_log $log]
            set rows [regexp -all -inline -line {^row .*$} $text]
            if {[llength $rows] == 0} {
                puts "$bench $corner: no row (see $log)"
                incr gaps
            }
            foreach row $rows {
                if {![regexp {^row ([^,]+), (met|missed) } $row -> name]} {
                    puts "$bench $corner: $row (not judged)"
                    incr gaps
                    continue
                }
                if {[dict exists $ungated $name]} {
                    puts "$bench $corner: $row ([dict get $ungated $name])"
                    continue
                }
                puts "$bench $corner: $row"
                if {[string match "*, missed*" $row]} {incr missed}
            }
        }
    }
    puts "missed = $missed"
    puts "gaps = $gaps"
    if {$missed || $gaps} {exit 1}
}

set benches {bias_tb_startup vtap_tb pfd_tb_pe cp_tb_match polarity div_tb_speed fcnt_tb buf_tb
    vco_tb osc startup}

switch [llength $argv] {
    1 {
        if {[lindex $argv 0] ne "summary"} {fail "usage: run.tcl BENCH CORNER | summary"}
        summary $config $logs
    }
    2 {run $config $logs {*}$argv}
    default {fail "usage: run.tcl BENCH CORNER | summary"}
}
