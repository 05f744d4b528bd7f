# Parallel fingers of Magic's extraction merged into one device each, capacitors kept as extracted
# usage: tclsh layout/merge_fingers.tcl EXTRACTED.spice OUT.spice
#
# Magic writes each finger of a multi-finger transistor and each unit of a MIM array as its own
# device, which made the osc bench three times slower than the schematic. Fingers with the same
# terminals (drain and source in either order), model and length become one device with nf
# fingers and the summed width and diffusion; MIM units with the same plates and size become one
# device with m. Every other line passes unchanged, and anything not understood stops the script.

proc fail {msg} { puts stderr "merge_fingers: $msg"; exit 1 }

proc number {text} {
  if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $text -> mantissa suffix]} { fail "not a number: $text" }
  set scale [dict create "" 1 k 1e3 meg 1e6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
  set suffix [string tolower $suffix]
  if {![dict exists $scale $suffix]} { fail "unknown suffix in $text" }
  expr {$mantissa * [dict get $scale $suffix]}
}

proc params {words} {
  set p [dict create]
  foreach word $words {
    if {![regexp {^([a-zA-Z]+)=(.+)$} $word -> key value]} { fail "not a parameter: $word" }
    dict set p [string tolower $key] [number $value]
  }
  return $p
}

lassign $argv src dst
if {$dst eq ""} { fail "usage: merge_fingers.tcl EXTRACTED.spice OUT.spice" }
set f [open $src]; set text [read $f]; close $f

# continuation lines
set lines {}
foreach line [split $text \n] {
  if {[string index $line 0] eq "+" && [llength $lines]} {
    lset lines end "[lindex $lines end] [string range $line 1 end]"
  } else {
    lappend lines $line
  }
}

set head {}; set tail {}; set mos [dict create]; set mim [dict create]; set ends 0
foreach line $lines {
  set words [regexp -all -inline {\S+} $line]
  if {[string match -nocase ".ends*" $line]} { set ends 1 }
  if {$ends} { lappend tail $line; continue }
  if {![string match {[Xx]*} $line]} { lappend head $line; continue }
  set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
  switch -glob -- $model {
    *fet_* {
      lassign [lrange $words 1 4] d g s b
      if {[lindex $words 5] ne $model} { fail "transistor with other than four terminals: $line" }
      set p [params [lrange $words 6 end]]
      foreach key {w l} { if {![dict exists $p $key]} { fail "no $key: $line" } }
      set pair [lsort [list $d $s]]
      set key [list $pair $g $b $model [dict get $p l]]
      # diffusion of a finger drawn the other way round goes to the other side
      if {$d ne [lindex $pair 0]} {
        foreach {x y} {ad as pd ps} {
          set t [expr {[dict exists $p $x] ? [dict get $p $x] : 0}]
          dict set p $x [expr {[dict exists $p $y] ? [dict get $p $y] : 0}]
          dict set p $y $t
        }
      }
      set nf [expr {[dict exists $p nf] ? int([dict get $p nf]) : 1}]
      if {![dict exists $mos $key]} { dict set mos $key [dict create w 0 nf 0 ad 0 as 0 pd 0 ps 0] }
      set sum [dict get $mos $key]
      foreach k {w ad as pd ps} {
        dict set sum $k [expr {[dict get $sum $k] + ([dict exists $p $k] ? [dict get $p $k] : 0)}]
      }
      dict set sum nf [expr {[dict get $sum nf] + $nf}]
      dict set mos $key $sum
    }
    *cap_mim_* {
      lassign [lrange $words 1 2] top bottom
      if {[lindex $words 3] ne $model} { fail "MIM with other than two terminals: $line" }
      set p [params [lrange $words 4 end]]
      foreach key {w l} { if {![dict exists $p $key]} { fail "no $key: $line" } }
      set m [expr {[dict exists $p m] ? int([dict get $p m]) : 1}]
      set key [list $top $bottom $model [dict get $p w] [dict get $p l]]
      dict incr mim $key $m
    }
    *res_* { lappend head $line }
    default { fail "device not understood: $line" }
  }
}
if {!$ends} { fail "no .ends in $src" }

set out $head
set i 0
dict for {key sum} $mos {
  lassign $key pair g b model l
  lassign $pair d s
  dict with sum {
    lappend out [format "XM%d %s %s %s %s %s w=%g l=%g nf=%d ad=%g as=%g pd=%g ps=%g" \
      [incr i] $d $g $s $b $model $w $l $nf $ad $as $pd $ps]
  }
}
dict for {key m} $mim {
  lassign $key top bottom model w l
  lappend out [format "XC%d %s %s %s w=%g l=%g m=%d" [incr i] $top $bottom $model $w $l $m]
}
set f [open $dst w]
puts $f [join [concat $out $tail] \n]
close $f
puts "merge_fingers: [dict size $mos] transistors and [dict size $mim] MIMs in $dst"
