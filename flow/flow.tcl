#!/usr/bin/env tclsh
# ctrl through the kit's stock OpenROAD flow (ORFS, sky130hd), then timing, DRC and LVS of its layout.
# tclsh runs the whole, and openroad, magic and netgen each run one step of this file (FLOW_STEP).

# ---- figures from the tools' logs ----

# the value of the one line "name = number"; none, two, or a value that is not a number is an error
proc figure {text name} {
    set count [regexp -all -line "^$name = " $text]
    set number {-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?}
    set values [regexp -all -inline -line "^$name = ($number)\$" $text]
    if {$count != 1 || [llength $values] != 4} {
        error "no single '$name = X' line"
    }
    return [lindex $values 1]
}

# the least of the corners' slacks
proc worst {slacks} {
    if {![llength $slacks]} {error "no corner timed"}
    foreach slack $slacks {
        if {![string is double -strict $slack]} {error "slack '$slack' is not a number"}
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# markers in a KLayout report database; a file that is not one, or is cut short, is an error
proc drc_markers {text} {
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "not a whole KLayout report database"
    }
    return [regexp -all {<item>} $text]
}

# Netgen's verdict: 0 only when the circuits match uniquely with no property errors, otherwise
# the mismatches that it lists, at least 1
proc lvs_mismatches {text} {
    if {![regexp -line {^Final result: (.*)$} $text -> result]} {
        error "netgen gave no final result"
    }
    set property [regexp -all -line {^Property errors were found} $text]
    if {[string match "Circuits match uniquely*" $result] && !$property} {return 0}
    set listed [expr {[regexp -all {\*\*Mismatch\*\*} $text] + $property}]
    return [expr {max(1, $listed)}]
}

# ---- steps in the tools ----

# OpenSTA on the final database at one corner, with the committed SDC and the flow's parasitics
proc timing_step {} {
    global env
    set results $env(FLOW_RESULTS)
    read_liberty $env(FLOW_LIB)
    read_db $results/6_final.odb
    set ::clock_tree_built 1
    read_sdc $env(FLOW_SDC)
    set_propagated_clock [all_clocks]
    read_spef $results/6_final.spef

    check_setup -verbose
    report_checks -path_delay max -format full_clock_expanded -digits 3
    report_checks -path_delay min -format full_clock_expanded -digits 3
    set setup [sta::worst_slack -max]
    set hold [sta::worst_slack -min]
    # an unconstrained design reports an infinite slack
    if {abs($setup) > 1000 || abs($hold) > 1000} {error "no constrained path"}
    puts [format "setup_slack_ns = %.3f" $setup]
    puts [format "hold_slack_ns = %.3f" $hold]

    if {$env(FLOW_CORNER) eq "typical"} {
        set_power_activity -input -activity 0.1
        report_power -digits 6
        lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
        puts [format "power_mw = %.4f" [expr {$total * 1e3}]]
        # the LVS reference keeps the supplies and the physical cells
        write_verilog -include_pwr_gnd $env(FLOW_WORK)/ctrl_lvs.v
    }
}

# Magic extracts the final GDS for LVS
proc extract_step {} {
    global env
    file mkdir $env(FLOW_WORK)/extract
    cd $env(FLOW_WORK)/extract
    gds read $env(FLOW_RESULTS)/6_final.gds
    load ctrl
    select top cell
    extract no all
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $env(FLOW_WORK)/ctrl_extracted.spice
    quit -noprompt
}

# Netgen compares the extraction with the final netlist over the kit's cell netlists
proc lvs_step {} {
    global env
    set work $env(FLOW_WORK)
    set layout [readnet spice $work/ctrl_extracted.spice]
    set reference [readnet spice $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
    readnet verilog $work/ctrl_lvs.v $reference
    lvs "$layout ctrl" "$reference ctrl" $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $work/lvs.txt
}

# ---- the run ----

proc main {} {
    global env
    set root [file normalize [file join [file dirname [info script]] ..]]
    cd $root
    foreach tool {make yosys openroad klayout magic netgen} {need $tool}
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)]} {fail "$name is not set"}
    }
    if {[info exists env(SIGNOFF_DIR)]} {set work $env(SIGNOFF_DIR)} else {set work build/flow}
    set work [file normalize $work]
    set variant base
    set results $work/results/sky130hd/ctrl/$variant
    set lib $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

    # the stock flow, from nothing
    foreach folder {logs objects reports results} {file delete -force $work/$folder}
    file mkdir $work
    run $work/orfs.log make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk LAZOR_ROOT=$root \
        WORK_HOME=$work FLOW_VARIANT=$variant NUM_CORES=1 finish
    foreach file {6_final.odb 6_final.gds 6_final.spef} {
        if {![file exists $results/$file]} {fail "the flow left no $file"}
    }

    # timing, one corner a session; the typical session gives the power and the LVS netlist
    set env(FLOW_RESULTS) $results
    set env(FLOW_WORK) $work
    set env(FLOW_SDC) $root/flow/constraint.sdc
    set env(FLOW_STEP) timing
    set corners [dict create \
        slow $lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
        fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
        typical $lib/sky130_fd_sc_hd__tt_025C_1v80.lib]
    set setup {}
    set hold {}
    dict for {corner liberty} $corners {
        set env(FLOW_CORNER) $corner
        set env(FLOW_LIB) $liberty
        set log $work/timing_$corner.log
        set text [run $log openroad -no_init -threads 1 -exit $root/flow/flow.tcl]
        if {$corner eq "typical"} {
            set power [read_figure $text power_mw $log]
        } else {
            lappend setup [read_figure $text setup_slack_ns $log]
            lappend hold [read_figure $text hold_slack_ns $log]
            puts "setup_slack_ns_$corner = [lindex $setup end]"
            puts "hold_slack_ns_$corner = [lindex $hold end]"
        }
    }

    # DRC: the kit's KLayout deck, front end, back end and grid
    set report $work/drc.lyrdb
    file delete $report
    run $work/drc.log klayout -b -r $env(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
        -rd input=$results/6_final.gds -rd top_cell=ctrl -rd report=$report -rd thr=1 \
        -rd feol=true -rd beol=true -rd offgrid=true -rd seal=false -rd floating_met=false
    if {![file exists $report]} {fail "KLayout wrote no $report"}
    if {[catch {drc_markers [slurp $report]} drc]} {fail "$report: $drc"}

    # LVS: Magic's extraction against the final netlist
    set env(FLOW_STEP) extract
    file delete $work/ctrl_extracted.spice $work/lvs.txt
    run $work/extract.log magic -dnull -noconsole \
        -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $root/flow/flow.tcl < /dev/null
    set extracted $work/ctrl_extracted.spice
    if {![file exists $extracted] || ![regexp -nocase -line {^\.subckt ctrl } [slurp $extracted]]} {
        fail "Magic wrote no ctrl in $extracted (see $work/extract.log)"
    }
    set env(FLOW_STEP) lvs
    run $work/netgen.log netgen -batch source $root/flow/flow.tcl
    if {![file exists $work/lvs.txt]} {fail "netgen wrote no $work/lvs.txt"}
    if {[catch {lvs_mismatches [slurp $work/lvs.txt]} lvs]} {fail "$work/lvs.txt: $lvs"}

    puts "power_mw = $power"
    puts "setup_slack_ns = [worst $setup]"
    puts "hold_slack_ns = [worst $hold]"
    puts "drc_errors = $drc"
    puts "lvs_errors = $lvs"
}

if {![info exists env(FLOW_STEP)]} {set env(FLOW_STEP) run}
switch -- $env(FLOW_STEP) {
    timing {timing_step}
    extract {extract_step}
    lvs {lvs_step}
    procs {}
    run {
        set script_name flow
        source [file join [file dirname [file normalize [info script]]] .. tb tools.tcl]
        main
    }
    default {puts stderr "flow: unknown step $env(FLOW_STEP)"; exit 1}
}
