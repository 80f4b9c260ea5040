# Merge parallel MOS fingers and series resistor segments of an extracted netlist
#
# Usage: tclsh scripts/merge_fingers.tcl IN.spice OUT.spice
#
# Magic writes each gate finger of a multi-finger MOS and each segment of a long resistor
# as its own instance. This script writes OUT with one instance for each group of parallel
# fingers and each chain of series segments, and the other lines of IN in order, unchanged
# bar the C lines it moves.
#
# | Parallel fingers share | subcircuit, model, G, B, w, l, other parameters, {D, S} in either order |
# | The merged MOS         | first finger's name, nodes, l, place; w and ng summed; no ad as pd ps   |
# | A chain's inner node   | no port, not 0; only on node 1 or 2 of two segments and on C lines      |
# | Chained segments share | subcircuit, model (rhigh, rppd, rsil), w, bn, other parameters          |
# | The merged resistor    | first segment's name and place; the chain's ends, bn; l summed          |
# | A C line on inner node | moves to the chain end nearer along the chain, the first end on a tie;  |
# |                        | dropped when both its ends become one node                              |
# | A shorted segment      | both ends on one node, as a dummy: passes unchanged                     |
#
# It stops with "merge_fingers: error:" and exit 1, writing no OUT, on an unreadable IN, a MOS or
# resistor line it cannot parse, m other than 1, no MOS at all, or a chain that closes on itself.

package require Tcl 8.6

# The MOS and resistor models whose instances are merged.
set mos_pattern {^sg13_[hl]v_[np]mos$}
set resistor_pattern {^(rhigh|rppd|rsil)$}

# Stop with a message.
proc fail {message} {
    return -code error -errorcode MERGE $message
}

# Read an ngspice number such as 10u, 1.9p, 5meg or 1e-05 in SI units; "" if it is none.
proc number {text} {
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)$} $text -> mantissa suffix]} {
        return ""
    }
    foreach {prefix scale} {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 "" 1.0} {
        if {[string match -nocase $prefix* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
}

# Return the nodes of an element line's words: for X all before the model, else all but name and key=value.
proc nodes_of {words} {
    set plain [lsearch -all -inline -not -glob [lsearch -all -inline -not -exact $words params:] *=*]
    switch -glob -- [lindex $words 0] {
        x* {return [lrange $plain 1 end-1]}
        default {return [lrange $plain 1 end]}
    }
}

# Parse a MOS or resistor line into a dict; fail on anything other than name, nodes, model, key=value.
proc parse_device {text where} {
    global mos_pattern resistor_pattern
    regsub -all {\s*=\s*} [string trim $text] = text
    set words [regexp -all -inline {\S+} $text]
    set kind [expr {[lsearch -regexp [string tolower [lrange $words 1 end]] $mos_pattern] >= 0 ? "MOS" : "resistor"}]
    lassign [dict get [list MOS [list 4 "D G S B" $mos_pattern] resistor [list 3 "1 2 bn" $resistor_pattern]] $kind] \
        count names pattern
    set model [lindex $words $count+1]
    if {![regexp -nocase $pattern $model]} {
        fail "$where: a $kind line needs a name, $count nodes ($names), the model and key=value parameters: $text"
    }
    set device [dict create kind $kind name [lindex $words 0] nodes [lrange $words 1 $count] \
        model [string tolower $model] ng 1 other {}]
    foreach word [lrange $words $count+2 end] {
        if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
            fail "$where: \"$word\" is not a key=value parameter: $text"
        }
        set key [string tolower $key]
        switch -glob -- $kind,$key {
            MOS,ad - MOS,as - MOS,pd - MOS,ps {}
            *,w - *,l {
                if {[set si [number $value]] eq "" || $si <= 0} {
                    fail "$where: $key=$value is not a positive number: $text"
                }
                dict set device $key $si
                dict set device ${key}_text $value
            }
            MOS,ng {
                if {![string is digit -strict $value] || [scan $value %d] < 1} {
                    fail "$where: ng=$value is not a whole number of fingers: $text"
                }
                dict set device ng [scan $value %d]
            }
            default {
                if {$key eq "m" && [number $value] != 1} {
                    fail "$where: m=$value cannot be merged; only m=1 can: $text"
                }
                dict lappend device other $key=$value
            }
        }
    }
    if {![dict exists $device w] || ![dict exists $device l]} {
        fail "$where: a $kind line needs w and l: $text"
    }
    return $device
}

# Read IN, merge its fingers and segments and write OUT.
proc main {arguments} {
    global mos_pattern resistor_pattern temporary
    if {[llength $arguments] != 2} {
        fail "usage: tclsh scripts/merge_fingers.tcl IN.spice OUT.spice"
    }
    lassign $arguments in out
    if {[file normalize $in] eq [file normalize $out]} {
        fail "IN and OUT are the same file $in"
    }
    file delete -force $out

    # Read IN.
    if {[catch {open $in r} channel]} {
        fail "cannot read $in: $channel"
    }
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    # Join continuations into records, less $ and ; comments; owner holds each line's record, -1 for comments.
    set records {}
    set owner {}
    set number 0
    foreach line $lines {
        incr number
        regsub {\s[$;].*$} [string trimright $line \r] {} bare
        if {[regexp {^\s*(\*|$)} $bare]} {
            lappend owner -1
            continue
        } elseif {![regexp {^\s*\+(.*)$} $bare -> rest]} {
            lappend records [list $number $bare]
        } elseif {[llength $records] == 0} {
            fail "$in:$number: a continuation line with no line before it"
        } else {
            lset records end 1 "[lindex $records end 1] $rest"
        }
        lappend owner [expr {[llength $records] - 1}]
    }

    # Parse MOS and resistor records, group parallel fingers and note each node's uses as {record terminal}.
    # A use with terminal x keeps a node out of chains; rewrite holds each changed record's text, "" to drop it.
    foreach name {groups merged segments capacitors uses rewrite} {
        set $name {}
    }
    lassign {0 0 -1} scope resistors_in index
    foreach record $records {
        incr index
        lassign $record number text
        regsub -all {\s*=\s*} [string tolower $text] = flat
        set words [regexp -all -inline {\S+} $flat]
        incr scope [expr {[lindex $words 0] in {.subckt .ends}}]
        foreach port [expr {[lindex $words 0] eq ".subckt" ? [lrange [nodes_of $words] 1 end] : ""}] {
            dict lappend uses [list $scope $port] {-1 x}
        }
        if {[string match .* [lindex $words 0]]} {
            continue
        } elseif {[string match c* [lindex $words 0]]} {
            lappend capacitors $index $scope
            continue
        } elseif {![string match x* [lindex $words 0]] || ([lsearch -regexp [lrange $words 1 end] $mos_pattern] < 0
                && [lsearch -regexp [lrange $words 1 end] $resistor_pattern] < 0)} {
            foreach node [nodes_of $words] {
                dict lappend uses [list $scope $node] [list $index x]
            }
            continue
        }
        set device [parse_device $text "$in:$number"]
        set nodes [string tolower [dict get $device nodes]]
        if {[dict get $device kind] eq "resistor"} {
            lassign $nodes one two bn
            incr resistors_in
            foreach node $nodes terminal [expr {$one eq $two ? {x x x} : {0 1 x}}] {
                dict lappend uses [list $scope $node] [list $index $terminal]
            }
            if {$one ne $two} {
                dict set segments $index [dict replace $device scope $scope \
                    key [list [dict get $device model] $bn [format %.9g [dict get $device w]] [dict get $device other]]]
            }
            continue
        }
        foreach node $nodes {
            dict lappend uses [list $scope $node] [list $index x]
        }
        lassign $nodes d g s b
        set key [list $scope [dict get $device model] $g $b [lsort [list $d $s]] \
            [format %.9g [dict get $device w]] [format %.9g [dict get $device l]] [dict get $device other]]
        if {![dict exists $groups $key]} {
            dict set groups $key $index
            dict set merged $index [dict replace $device w 0.0 ng 0]
        }
        set first [dict get $groups $key]
        dict set rewrite $index ""
        foreach sum {w ng} {
            dict set merged $first $sum [expr {[dict get $merged $first $sum] + [dict get $device $sum]}]
        }
    }
    set count_in [dict size $rewrite]
    set count_out [dict size $merged]
    if {$count_out == 0} {
        fail "$in holds no MOS instance (sg13_hv_pmos, sg13_hv_nmos, sg13_lv_pmos or sg13_lv_nmos)"
    }
    dict for {first device} $merged {
        set w [format %.9gu [expr {[dict get $device w] * 1e6}]]
        dict set rewrite $first [join [list [dict get $device name] {*}[dict get $device nodes] [dict get $device model] \
            w=$w l=[dict get $device l_text] ng=[dict get $device ng] {*}[dict get $device other]]]
    }

    # Link segments across inner nodes: link maps {record terminal} to the {record terminal node} across it.
    set link {}
    dict for {node list} $uses {
        lassign $list one two
        if {[llength $list] != 2 || [lindex $node 1] eq "0" || "x" in [list [lindex $one 1] [lindex $two 1]]
                || [dict get $segments [lindex $one 0] key] ne [dict get $segments [lindex $two 0] key]} {
            continue
        }
        dict set link $one [list {*}$two $node]
        dict set link $two [list {*}$one $node]
    }

    # Walk each chain both ways from its first segment; chains holds first and chain, a list of {record entry}
    # from start to end. The walk drops the other segments of a chain, so a segment in rewrite is in one already.
    set chains {}
    foreach first [lsort -integer [dict keys $segments]] {
        if {[dict exists $rewrite $first]} {
            continue
        }
        set chain [list [list $first 0]]
        foreach side {1 0} {
            set at [list $first $side]
            while {[dict exists $link $at]} {
                lassign [dict get $link $at] next entry node
                if {$next == $first} {
                    fail "$in: the resistor chain of [dict get $segments $first name] closes on itself at [lindex $node 1]"
                }
                dict set rewrite $next ""
                set exit [expr {1 - $entry}]
                set chain [expr {$side ? [linsert $chain end [list $next $entry]] : [linsert $chain 0 [list $next $exit]]}]
                set at [list $next $exit]
            }
        }
        if {[llength $chain] > 1} {
            lappend chains $first $chain
        }
    }
    set resistors_out [expr {$resistors_in - ([dict size $rewrite] - $count_in)}]

    # Merge each chain into its first segment, and note where each inner node moves.
    set moves {}
    foreach {first chain} $chains {
        set device [dict get $segments $first]
        lassign [lindex $chain 0] record entry
        set start [lindex [dict get $segments $record nodes] $entry]
        set total 0.0
        set inner {}
        foreach step $chain {
            lassign $step record entry
            set total [expr {$total + [dict get $segments $record l]}]
            set end [lindex [dict get $segments $record nodes] 1-$entry]
            lappend inner [list [dict get $device scope] [string tolower $end]] $total
        }
        if {[string tolower $start] eq [string tolower $end]} {
            fail "$in: the resistor chain of [dict get $device name] closes on itself at $start"
        }
        foreach {node position} [lrange $inner 0 end-2] {
            dict set moves $node [expr {$position <= $total - $position + 1e-9 * $total ? $start : $end}]
        }
        dict set rewrite $first [join [list [dict get $device name] $start $end \
            [lindex [dict get $device nodes] 2] [dict get $device model] l=[format %.9gu [expr {$total * 1e6}]] \
            w=[dict get $device w_text] {*}[dict get $device other]]]
    }

    # Move C lines off inner nodes; drop those whose ends become one node.
    lassign {0 0} moved dropped
    foreach {index scope} $capacitors {
        set words [regexp -all -inline {\S+} [lindex $records $index 1]]
        set ends {}
        foreach node [lrange $words 1 2] {
            set key [list $scope [string tolower $node]]
            lappend ends [expr {[dict exists $moves $key] ? [dict get $moves $key] : $node}]
        }
        if {$ends eq [lrange $words 1 2]} {
            continue
        } elseif {[string tolower [lindex $ends 0]] eq [string tolower [lindex $ends 1]]} {
            dict set rewrite $index ""
            incr dropped
        } else {
            dict set rewrite $index [join [lreplace $words 1 2 {*}$ends]]
            incr moved
        }
    }

    # Write the header, then each line: merged instances in the first one's place, the rest unchanged.
    set temporary $out.tmp[pid]
    if {[catch {open $temporary w} channel]} {
        fail "cannot write $out: $channel"
    }
    puts $channel "* Extracted netlist with parallel MOS fingers and series resistor segments merged"
    puts $channel "* Generated by scripts/merge_fingers.tcl from $in; do not edit.\n*"
    puts $channel "* | Count                  | Value |\n* |------------------------|-------|"
    foreach {name value} [list "MOS instances in" $count_in "MOS instances out" $count_out \
            "resistor instances in" $resistors_in "resistor instances out" $resistors_out \
            "capacitors moved" $moved "capacitors dropped" $dropped] {
        puts $channel [format "* | %-22s | %5d |" $name $value]
    }
    puts $channel "*"
    set number 0
    foreach line $lines record $owner {
        incr number
        if {$record < 0 || ![dict exists $rewrite $record]} {
            puts $channel $line
        } elseif {[lindex $records $record 0] == $number && [dict get $rewrite $record] ne ""} {
            puts $channel [dict get $rewrite $record]
        }
    }
    close $channel
    file rename -force $temporary $out
    puts "merge_fingers: $count_in MOS instances in, $count_out out, $resistors_in resistor instances in,\
        $resistors_out out, written to $out"
}

# Run, and turn every failure into one error line.
if {[catch {main $argv} message options]} {
    catch {file delete -force $temporary}
    set internal [expr {[dict get $options -errorcode] eq "MERGE" ? "" : "internal: "}]
    puts stderr "merge_fingers: error: $internal$message"
    exit 1
}
exit 0
