# Capacitor reduction: combine an extracted netlist's parasitic capacitors per pair of nets
#
# Usage: tclsh scripts/reduce_caps.tcl IN.spice OUT.spice [GROUND] [THRESHOLD_F]
#
# Parallel C lines between the same two nets become one. A coupling capacitor
# below THRESHOLD_F (default 1e-16 F) goes to GROUND (default VSS) at both of
# its ends, so every net keeps its total capacitance. Every other line passes
# through unchanged; the combined capacitors replace the C lines before .ends.
#
# | Count                    | Meaning                                  |
# |--------------------------|------------------------------------------|
# | capacitors in            | C lines read                             |
# | capacitors out           | C lines written                          |
# | coupling moved to ground | coupling capacitors under the threshold  |

# Read a SPICE number with an engineering suffix.
proc spice_value {text} {
    set t [string tolower $text]
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnumk])?} $t -> num suf]} {
        error "cannot read the value '$text'"
    }
    set scale [dict create a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    if {$suf eq ""} { return [expr {double($num)}] }
    return [expr {$num * [dict get $scale $suf]}]
}

lassign $argv in out ground threshold
if {$in eq "" || $out eq ""} {
    puts stderr "usage: tclsh scripts/reduce_caps.tcl IN.spice OUT.spice \[GROUND\] \[THRESHOLD_F\]"
    exit 1
}
if {$ground eq ""} { set ground VSS }
if {$threshold eq ""} { set threshold 1e-16 }
if {[catch {open $in r} f]} { puts stderr "reduce_caps: error: $f"; exit 1 }
set lines [split [read $f] \n]
close $f

# Sum the capacitors per pair of nets; the ground pair is {net GROUND}.
set pairs [dict create]
set order {}
set nin 0
set moved 0
set body {}
foreach line $lines {
    if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} {
        incr nin
        if {[catch {spice_value $v} c]} { puts stderr "reduce_caps: error: $c"; exit 1 }
        set ga [expr {[string equal -nocase $a $ground] || $a eq "0"}]
        set gb [expr {[string equal -nocase $b $ground] || $b eq "0"}]
        if {$ga && $gb} continue
        if {$ga || $gb} {
            set keys [list [list [expr {$ga ? $b : $a}] $ground]]
        } elseif {$c < $threshold} {
            set keys [list [list $a $ground] [list $b $ground]]
            incr moved
        } else {
            set keys [list [lsort [list $a $b]]]
        }
        foreach k $keys {
            if {![dict exists $pairs $k]} { dict set pairs $k 0.0; lappend order $k }
            dict set pairs $k [expr {[dict get $pairs $k] + $c}]
        }
        continue
    }
    lappend body $line
}
if {$nin == 0} { puts stderr "reduce_caps: error: no capacitor in $in"; exit 1 }

# Write the other lines, with the combined capacitors before the last .ends.
set ends [lsearch -all -regexp -nocase $body {^\.ends}]
if {[llength $ends] == 0} { puts stderr "reduce_caps: error: no .ends in $in"; exit 1 }
set at [lindex $ends end]
set caps {}
set i 0
foreach k $order {
    lappend caps [format "Cr%d %s %s %.6g" $i {*}$k [dict get $pairs $k]]
    incr i
}
set head [list "* Parasitic capacitors combined per pair of nets by scripts/reduce_caps.tcl from $in; do not edit." \
    "* | Count | Value |" "* |-------|-------|" \
    "* | capacitors in | $nin |" "* | capacitors out | $i |" "* | coupling moved to ground | $moved |"]
set result [concat $head [lrange $body 0 [expr {$at-1}]] $caps [lrange $body $at end]]
set tmp $out.tmp
set f [open $tmp w]
puts -nonewline $f [join $result \n]
close $f
file rename -force $tmp $out
puts "reduce_caps: $nin capacitors in, $i out, $moved coupling moved to $ground, written to $out"
