# Tests of the parasitic capacitor reduction script

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts reduce_caps.tcl]
set cases [file join $here cases reduce_caps]
set tclsh [info nameofexecutable]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary reduce-caps-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $here harness.tcl]

# Report one case: a test whose body fails unless ok is true.
proc check {name ok {detail ""}} {
    test $name [list if !$ok [list error "got $detail"]]
}

# Run the script; return its exit code and the output's C lines as {net net value}.
proc reduce {in} {
    global tclsh script scratch
    set out [file join $scratch out.spice]
    file delete -force $out
    set code [catch {exec $tclsh $script $in $out 2>@1} msg]
    set caps {}
    set other {}
    if {[file exists $out]} {
        set f [open $out r]
        foreach line [split [read $f] \n] {
            if {[regexp {^C\S+ (\S+) (\S+) (\S+)} $line -> a b v]} { lappend caps [list $a $b [expr {$v}]] } \
            elseif {$line ne "" && ![string match "\\**" $line]} { lappend other $line }
        }
        close $f
    }
    return [list $code $caps $other]
}

# Find the value between two nets, or -1.
proc value {caps a b} {
    foreach c $caps {
        lassign $c x y v
        if {($x eq $a && $y eq $b) || ($x eq $b && $y eq $a)} { return $v }
    }
    return -1
}

# Combine, move and keep.
lassign [reduce [file join $cases caps.spice]] code caps other
check "runs on a netlist with capacitors" [expr {$code == 0}]
check "parallel coupling capacitors become one of 3 fF" [expr {abs([value $caps a b] - 3e-15) < 1e-21}] $caps
check "a coupling capacitor below 0.1 fF goes to ground at both ends" \
    [expr {[value $caps a c] < 0 && abs([value $caps a VSS] - 50e-18) < 1e-21}] $caps
check "ground capacitors of a net add, the small coupling included" [expr {abs([value $caps c VSS] - 4.05e-15) < 1e-21}] $caps
check "node 0 counts as ground" [expr {abs([value $caps b VSS] - 4e-15) < 1e-21}] $caps
check "the other lines pass unchanged and in order" \
    [expr {$other eq {{.subckt blk a b c VSS} {X1 a b VSS rhigh l=10u w=0.5u} .ends}}] $other

# Refuse a netlist without capacitors.
lassign [reduce [file join $cases no_caps.spice]] code caps other
check "a netlist with no capacitor is an error" [expr {$code != 0 && ![file exists [file join $scratch out.spice]]}]

# Refuse a missing file.
lassign [reduce [file join $cases missing.spice]] code caps other
check "a missing input is an error" [expr {$code != 0}]

file delete -force $scratch
report test_reduce_caps
