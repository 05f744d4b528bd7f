#!/usr/bin/env tclsh
# LAZOR logic: the ctrl testbench under Icarus and Verilator, the reset test, and the lint.
#   tclsh tb/logic.tcl bench   prints failures = N (both simulators) and lock_cycles_max
#   tclsh tb/logic.tcl reset   prints reset_failures = N
#   tclsh tb/logic.tcl lint    Verilator --lint-only -Wall on rtl/; prints lint_warnings = N
# Works in $SIGNOFF_DIR when signoff runs it, else in build/logic. Any tool that fails, or a
# figure that its log does not hold, ends the script with exit 1.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tb/figures.tcl
source tb/tools.tcl
set script_name logic
set rtl [lsort [glob rtl/*.sv]]
set tuning tests/cases/tuning_tt.txt
if {[info exists env(SIGNOFF_DIR)]} {set work $env(SIGNOFF_DIR)} else {set work build/logic}
file mkdir $work

switch -- [lindex $argv 0] {
    bench {
        foreach tool {python3 iverilog vvp verilator} {need $tool}
        set expected $work/expected.txt
        run $expected python3 tb/expect.py $tuning
        set sources [concat $rtl tb/analog_model.sv tb/logic_tb.sv]
        set plusargs [list +tuning=$tuning +expected=$expected]

        run $work/icarus_build.log iverilog -g2012 -o $work/logic_tb.vvp {*}$sources
        set icarus [run $work/icarus.log vvp -n $work/logic_tb.vvp {*}$plusargs]
        set failures_icarus [read_figure $icarus failures $work/icarus.log]

        run $work/verilator_build.log verilator --binary --timing -Wno-fatal -j 1 \
            --Mdir $work/verilator --top-module logic_tb -o logic_tb {*}$sources
        set verilator [run $work/verilator.log $work/verilator/logic_tb {*}$plusargs]
        set failures_verilator [read_figure $verilator failures $work/verilator.log]

        foreach line [split $icarus \n] {
            if {[string match FAIL* $line]} {puts "icarus: $line"}
        }
        foreach line [split $verilator \n] {
            if {[string match FAIL* $line]} {puts "verilator: $line"}
        }
        if {[catch {worst_lock $icarus} worst]} {fail "$work/icarus.log: $worst"}
        puts "failures_icarus = $failures_icarus"
        puts "failures_verilator = $failures_verilator"
        puts "lock_cycles_max = $worst"
        puts "failures = [expr {$failures_icarus + $failures_verilator}]"
    }
    reset {
        foreach tool {iverilog vvp} {need $tool}
        run $work/reset_build.log iverilog -g2012 -o $work/reset_tb.vvp {*}$rtl tb/reset_tb.sv
        set text [run $work/reset.log vvp -n $work/reset_tb.vvp]
        foreach line [split $text \n] {
            if {[string match FAIL* $line]} {puts $line}
        }
        set failures [read_figure $text reset_failures $work/reset.log]
        puts "reset_failures = $failures"
        if {$failures != 0} {exit 1}
    }
    lint {
        need verilator
        set status [catch {exec verilator --lint-only -Wall --top-module ctrl {*}$rtl >& $work/lint.log}]
        set f [open $work/lint.log]
        set text [read $f]
        close $f
        set warnings [regexp -all -line {^%(Warning|Error)} $text]
        if {$status || $warnings} {puts $text}
        puts "lint_warnings = $warnings"
        if {$status || $warnings} {exit 1}
    }
    default {
        fail "usage: tclsh tb/logic.tcl bench|reset|lint"
    }
}
