# Worst sg13_hv device voltage

package require Tcl 8.6

namespace eval vmax {
    variable usage "usage: tclsh scripts/vmax.tcl ?-dir DIR? ?-netlist run.sp? ?-raw vmax.raw? ?-remove 0|1?"

    # The devices whose |Vgs|, |Vds| and |Vgd| are checked, and |Vgb| reported.
    variable devices {sg13_hv_nmos sg13_hv_pmos}

    # Kit primitives that hold no sg13_hv device; instances of them are passed over.
    variable primitives {
        rhigh rppd rsil
        cap_cmim cap_rfcmim sg13_hv_svaricap
        dantenna dpantenna diodevdd_2kv diodevdd_4kv diodevss_2kv diodevss_4kv
        ddnwpsub dpwdnw isolbox schottky_nbl1
        npn13g2 npn13g2_5t npn13g2l npn13g2l_5t npn13g2v npn13g2v_5t pnpmpa
        ntap1 ptap1 bondpad cparasitic rparasitic
    }

    # Kit MOS that this check does not cover. Passing them over would print a
    # figure that leaves a device out, so they stop the script instead.
    variable refused {sg13_lv_nmos sg13_lv_pmos nmoscl_2 nmoscl_4}

    # Nesting limits; deeper means a loop.
    variable include_depth 20
    variable instance_depth 50
}

# Stop with a message for the user.
proc vmax::fail {message} {
    return -code error -errorcode {VMAX} $message
}

# Show a path relative to the working folder where that is shorter.
proc vmax::show {path} {
    set here [file normalize [pwd]]
    set full [file normalize $path]
    if {[string first $here/ $full] == 0} {
        return [string range $full [string length $here/] end]
    }
    return $path
}

# Read one file into logical lines {file line text}, with comments dropped,
# continuations joined, control blocks skipped and includes read in place.
proc vmax::logical_lines {path is_deck depth} {
    variable include_depth
    if {$depth > $include_depth} {
        fail "includes nest deeper than $include_depth levels at [show $path]"
    }
    if {![file isfile $path]} {
        fail "no netlist [show $path]"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Join continuations, drop comments.
    set joined {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$is_deck && $number == 1} {
            continue
        }
        set line [string trimright $line \r]
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        regsub {(^|\s)[$;].*$} $line {} line
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {[llength $joined] == 0} {
                fail "[show $path]:$number: a continuation line with no line before it"
            }
            lset joined end 2 "[lindex $joined end 2] $rest"
            continue
        }
        lappend joined [list $path $number [string trim $line]]
    }

    # Skip control blocks, read includes, stop at .end.
    set lines {}
    set in_control 0
    foreach entry $joined {
        lassign $entry file number line
        set card [string tolower [lindex [regexp -inline {^\S+} $line] 0]]
        if {$in_control} {
            if {$card eq ".endc"} {
                set in_control 0
            }
            continue
        }
        switch -- $card {
            .control {
                set in_control 1
            }
            .end {
                if {$is_deck} {
                    break
                }
            }
            .include - .inc {
                set name [string trim [string range $line [string length $card] end]]
                set name [string trim $name "\"'"]
                if {$name eq ""} {
                    fail "[show $file]:$number: .include names no file"
                }

                # Look beside the including file, then in the project's root,
                # which ngspice's sourcepath holds in the sign-off runs.
                set target [file join [file dirname $file] $name]
                if {![file isfile $target] && [file isfile $name]} {
                    set target $name
                }
                if {![file isfile $target]} {
                    fail "[show $file]:$number: the included file $name is not found (looked for [show $target])"
                }
                lappend lines {*}[logical_lines $target 0 [expr {$depth + 1}]]
            }
            default {
                lappend lines $entry
            }
        }
    }
    return $lines
}

# Split a card into words, with "key = value" closed up to "key=value".
proc vmax::words {text} {
    regsub -all {\s*=\s*} $text = text
    return [regexp -all -inline {\S+} $text]
}

# Take the words before the first parameter: nodes and the subcircuit name.
proc vmax::positional {words} {
    set kept {}
    foreach word $words {
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
            break
        }
        lappend kept $word
    }
    return $kept
}

# Sort the logical lines into subcircuits, top-level elements, globals and models.
proc vmax::parse {lines} {
    set definitions [dict create]
    set top {}
    set globals {}
    set models {}
    set open {}
    foreach entry $lines {
        lassign $entry file number line
        set words [words $line]
        set card [string tolower [lindex $words 0]]
        set where "[show $file]:$number"
        switch -- $card {
            .subckt {
                set head [positional [lrange $words 1 end]]
                if {[llength $head] < 1} {
                    fail "$where: .subckt with no name"
                }
                set name [string tolower [lindex $head 0]]
                set ports [lmap port [lrange $head 1 end] {string tolower $port}]
                lappend open [dict create name $name ports $ports body {} where $where]
            }
            .ends {
                if {[llength $open] == 0} {
                    fail "$where: .ends with no .subckt open"
                }
                set definition [lindex $open end]
                set open [lrange $open 0 end-1]

                # Keep the first definition, as ngspice does.
                set name [dict get $definition name]
                if {![dict exists $definitions $name]} {
                    dict set definitions $name $definition
                }
            }
            .global {
                foreach node [lrange $words 1 end] {
                    lappend globals [string tolower $node]
                }
            }
            .model {
                lappend models [string tolower [lindex $words 1]]
            }
            default {
                if {[string index $card 0] eq "."} {
                    continue
                }
                set element [list $where $words]
                if {[llength $open] > 0} {
                    set definition [lindex $open end]
                    dict lappend definition body $element
                    lset open end $definition
                } else {
                    lappend top $element
                }
            }
        }
    }
    if {[llength $open] > 0} {
        fail "[dict get [lindex $open end] where]: .subckt [dict get [lindex $open end] name] has no .ends"
    }
    return [dict create definitions $definitions top $top globals $globals models $models]
}

# Name a node as ngspice does: ground, a port of the instance, a global, or local.
proc vmax::node_name {node ports prefix globals} {
    set key [string tolower $node]
    if {$key in {0 gnd}} {
        return 0
    }
    if {[dict exists $ports $key]} {
        return [dict get $ports $key]
    }
    if {$key in $globals} {
        return $key
    }
    return $prefix$key
}

# Walk one level of the hierarchy and collect its devices {path model d g s b}.
proc vmax::flatten {netlist elements ports prefix path depth} {
    variable devices
    variable primitives
    variable refused
    variable instance_depth
    if {$depth > $instance_depth} {
        fail "instances nest deeper than $instance_depth levels at $path (a subcircuit that holds itself?)"
    }
    set globals [dict get $netlist globals]
    set found {}
    foreach element $elements {
        lassign $element where words
        set name [lindex $words 0]
        set kind [string tolower [string index $name 0]]
        set full [expr {$path eq "" ? $name : "$path.$name"}]

        # Read a MOS element as the extractor writes it.
        if {$kind eq "m"} {
            set head [positional $words]
            if {[llength $head] < 6} {
                fail "$where: $name needs four nodes and a model"
            }
            set model [string tolower [lindex $head 5]]
            if {$model in $devices} {
                set nodes [lmap node [lrange $head 1 4] {node_name $node $ports $prefix $globals}]
                lappend found [list $full $model {*}$nodes]
            } elseif {$model in $refused} {
                fail "$where: $full is a $model, which this check does not cover"
            } elseif {$model ni [dict get $netlist models]} {
                fail "$where: $full uses the MOS model $model, which is neither sg13_hv_nmos, sg13_hv_pmos nor a .model of the netlist"
            }
            continue
        }
        if {$kind ne "x"} {
            continue
        }

        # Read a subcircuit instance.
        set head [positional $words]
        if {[llength $head] < 2} {
            fail "$where: $name names no subcircuit"
        }
        set cell [string tolower [lindex $head end]]
        set nodes [lrange $head 1 end-1]
        if {$cell in $devices} {
            if {[llength $nodes] != 4} {
                fail "$where: $full is a $cell with [llength $nodes] nodes, not d g s b"
            }
            set nodes [lmap node $nodes {node_name $node $ports $prefix $globals}]
            lappend found [list $full $cell {*}$nodes]
        } elseif {$cell in $refused} {
            fail "$where: $full is a $cell, which this check does not cover"
        } elseif {$cell in $primitives} {
            continue
        } elseif {[dict exists $netlist definitions $cell]} {
            set definition [dict get $netlist definitions $cell]
            set formal [dict get $definition ports]
            if {[llength $formal] != [llength $nodes]} {
                fail "$where: $full gives [llength $nodes] nodes to $cell, which has [llength $formal] ports"
            }

            # Map the ports to the nodes outside, then descend.
            set inner [dict create]
            foreach port $formal node $nodes {
                dict set inner $port [node_name $node $ports $prefix $globals]
            }
            set below [string tolower $full].
            lappend found {*}[flatten $netlist [dict get $definition body] $inner $below $full [expr {$depth + 1}]]
        } else {
            fail "$where: $full instantiates $cell, which is neither a subcircuit of the netlist nor a kit primitive (accepted: [join [lsort [concat $devices $primitives]] {, }])"
        }
    }
    return $found
}

# Read the deck and return its sg13_hv devices.
proc vmax::read_devices {path} {
    set netlist [parse [logical_lines $path 1 0]]
    set found [flatten $netlist [dict get $netlist top] {} {} {} 0]
    if {[llength $found] == 0} {
        fail "no sg13_hv_nmos or sg13_hv_pmos device in [show $path]"
    }
    return $found
}

# Parse one plot's header from a window of text; return its fields.
proc vmax::parse_header {text where} {
    set header [dict create]
    set variables {}
    set in_variables 0
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            continue
        }
        if {$in_variables} {
            if {![regexp {^\s*(\d+)\s+(\S+)\s+(\S+)} $line -> index name type]} {
                fail "$where: the header does not parse at \"$line\""
            }
            if {$index != [llength $variables]} {
                fail "$where: variable $index stands where [llength $variables] should"
            }
            lappend variables [list [string tolower $name] [string tolower $type]]
            continue
        }
        if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]} {
            fail "$where: the header does not parse at \"$line\""
        }
        if {$key eq "Variables"} {
            set in_variables 1
            continue
        }
        dict set header $key [string trim $value]
    }

    # Check the counts and the kind of data.
    foreach key {{No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            fail "$where: the header has no \"$key:\" line"
        }
        if {![string is digit -strict [dict get $header $key]]} {
            fail "$where: the header's \"$key:\" is \"[dict get $header $key]\", not a count"
        }
    }
    if {!$in_variables} {
        fail "$where: the header has no \"Variables:\" line"
    }
    set count [scan [dict get $header {No. Variables}] %d]
    set points [scan [dict get $header {No. Points}] %d]
    if {$count != [llength $variables]} {
        fail "$where: the header gives $count variables and lists [llength $variables]"
    }
    if {$count < 2} {
        fail "$where: the header lists no vector beside the scale"
    }
    if {$points < 1} {
        fail "$where: the plot holds no points"
    }
    set flags [string tolower [expr {[dict exists $header Flags] ? [dict get $header Flags] : "real"}]]
    if {[string match *complex* $flags] || [string match *unpadded* $flags]} {
        fail "$where: the plot is \"$flags\"; only real, padded data (transient or DC) is read"
    }
    return [dict create count $count points $points variables $variables]
}

# Read every plot of a raw file, binary or ascii, as a list of
# {count points variables values}, values being one flat list by point.
proc vmax::read_raw {path} {
    if {![file isfile $path]} {
        fail "no raw file [show $path]"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    if {$size == 0} {
        fail "the raw file [show $path] is empty"
    }

    set plots {}
    set start 0
    while {$start < $size} {
        set where "[show $path] plot [expr {[llength $plots] + 1}]"

        # Find the end of the header in a window; a header is text.
        set window [string range $data $start [expr {$start + (1 << 22) - 1}]]
        if {![regexp -indices -lineanchor {^(Binary|Values):[ \t]*\r?\n} $window marker]} {
            fail "$where: the header does not parse: no \"Binary:\" or \"Values:\" line"
        }
        set header_end [lindex $marker 0]
        set form [string range $window $header_end [expr {$header_end + 5}]]
        set plot [parse_header [string range $window 0 [expr {$header_end - 1}]] $where]
        set begin [expr {$start + [lindex $marker 1] + 1}]
        set count [dict get $plot count]
        set points [dict get $plot points]
        set expected [expr {$count * $points}]

        if {$form eq "Binary"} {

            # Scan the whole block as little-endian doubles.
            set bytes [expr {$expected * 8}]
            set left [expr {$size - $begin}]
            if {$left < $bytes} {
                fail "$where: [expr {$left / 8}] values where the header gives $count variables by $points points, $expected values (truncated)"
            }
            binary scan $data @${begin}q$expected values
            set start [expr {$begin + $bytes}]
            if {$start < $size && [string range $data $start [expr {$start + 5}]] ne "Title:"} {
                fail "$where: more data than the header's $count variables by $points points"
            }
        } else {

            # Read point index and values as words, up to the next plot.
            set text [string range $data $begin end]
            if {[regexp -indices -lineanchor {^Title:} $text next]} {
                set text [string range $text 0 [expr {[lindex $next 0] - 1}]]
                set start [expr {$begin + [lindex $next 0]}]
            } else {
                set start $size
            }
            set words [regexp -all -inline {\S+} $text]
            if {[llength $words] != $points * ($count + 1)} {
                fail "$where: [llength $words] words where the header's $count variables by $points points need [expr {$points * ($count + 1)}]"
            }
            set values {}
            set index 0
            foreach word $words {
                if {$index % ($count + 1) == 0} {
                    if {$word ne $index / ($count + 1)} {
                        fail "$where: point [expr {$index / ($count + 1)}] is numbered \"$word\""
                    }
                } elseif {[string is double -strict $word]} {
                    lappend values [expr {double($word)}]
                } else {
                    fail "$where: \"$word\" is not a real value"
                }
                incr index
            }
        }
        dict set plot values $values
        lappend plots $plot
    }
    return $plots
}

# Return the largest |a - b| over two series.
proc vmax::largest_difference {a b} {
    set high 0.0
    set low 0.0
    foreach x $a y $b {
        set difference [expr {$x - $y}]
        if {$difference > $high} {
            set high $difference
        } elseif {$difference < $low} {
            set low $difference
        }
    }
    return [expr {max($high, -$low)}]
}

# Take one plot's node series and its scale.
proc vmax::plot_series {devices plot raw} {
    set count [dict get $plot count]
    set points [dict get $plot points]
    set values [dict get $plot values]

    # Index the voltage vectors by node name.
    set column [dict create]
    set index 0
    foreach variable [dict get $plot variables] {
        lassign $variable name type
        if {$index > 0 && $type eq "voltage"} {
            regexp {^v\((.*)\)$} $name -> name
            if {![dict exists $column $name]} {
                dict set column $name $index
            }
        }
        incr index
    }

    # Check that every terminal node is there.
    foreach device $devices {
        foreach node [lrange $device 2 5] terminal {d g s b} {
            if {$node ne "0" && ![dict exists $column $node]} {
                fail "node $node (terminal $terminal of [lindex $device 0]) is not in [show $raw]"
            }
        }
    }

    # Take the series of each node used.
    set series [dict create 0 [lrepeat $points 0.0]]
    foreach device $devices {
        foreach node [lrange $device 2 5] {
            if {![dict exists $series $node]} {
                set values_of_node {}
                for {set at [dict get $column $node]} {$at < $count * $points} {incr at $count} {
                    lappend values_of_node [lindex $values $at]
                }
                dict set series $node $values_of_node
            }
        }
    }
    set scale {}
    for {set at 0} {$at < $count * $points} {incr at $count} {
        lappend scale [lindex $values $at]
    }
    set scale_name [lindex [dict get $plot variables] 0 0]
    regexp {^v\((.*)\)$} $scale_name -> scale_name
    return [dict create series $series scale $scale scale_name $scale_name]
}

# Find the worst device, quantity and point over every plot.
proc vmax::worst {devices tables raw} {
    set worst {}
    set plot_number 0
    foreach table $tables {
        incr plot_number
        set series [dict get $table series]

        # Compare each device's three voltages, a node pair once.
        set done [dict create]
        foreach device $devices {
            lassign $device path model drain gate source bulk
            foreach quantity {vgs vds vgd} pair [list [list $gate $source] [list $drain $source] [list $gate $drain]] {
                set key [lsort $pair]
                if {![dict exists $done $key]} {
                    if {[catch {largest_difference [dict get $series [lindex $pair 0]] [dict get $series [lindex $pair 1]]} value]} {
                        fail "[show $raw]: the voltages of $pair do not compute: $value"
                    }
                    dict set done $key $value
                }
                set value [dict get $done $key]
                if {$worst eq "" || $value > [dict get $worst value]} {
                    set worst [dict create value $value path $path model $model quantity $quantity \
                        plot $plot_number pair $pair scale [dict get $table scale] scale_name [dict get $table scale_name] \
                        a [dict get $series [lindex $pair 0]] b [dict get $series [lindex $pair 1]]]
                }
            }
        }
    }

    # Find the first point where the worst value stands.
    set value [dict get $worst value]
    foreach x [dict get $worst a] y [dict get $worst b] at [dict get $worst scale] {
        if {abs($x - $y) == $value} {
            dict set worst at $at
            break
        }
    }
    dict set worst plots [llength $tables]
    return $worst
}

# Return the largest |a - b| over two series and the first point where it stands.
proc vmax::largest_at {a b} {
    set largest -1.0
    set first 0
    set index 0
    foreach x $a y $b {
        set difference [expr {abs($x - $y)}]
        if {$difference > $largest} {
            set largest $difference
            set first $index
        }
        incr index
    }
    return [list $largest $first]
}

# Find each device's largest |Vgb|, with its |Vgs| and gate drive then.
# The drive is the gate's overdrive against the nearer channel end, signed:
# Vg - min(Vs, Vd) for an NMOS, max(Vs, Vd) - Vg for a PMOS.
proc vmax::gate_bulk {devices tables raw} {
    set found {}
    foreach device $devices {
        lassign $device path model drain gate source bulk
        set best {}
        set plot_number 0
        foreach table $tables {
            incr plot_number
            set series [dict get $table series]
            if {[catch {largest_at [dict get $series $gate] [dict get $series $bulk]} result]} {
                fail "[show $raw]: the voltages of $gate $bulk do not compute: $result"
            }
            lassign $result value index
            if {$best ne "" && $value <= [dict get $best vgb]} {
                continue
            }

            # Read the terminals at that point.
            foreach name {d g s} node [list $drain $gate $source] {
                set $name [lindex [dict get $series $node] $index]
            }
            if {$model eq "sg13_hv_nmos"} {
                set drive [expr {max($g - $s, $g - $d)}]
            } else {
                set drive [expr {max($s - $g, $d - $g)}]
            }
            set best [dict create path $path model $model vgb $value vgs [expr {abs($g - $s)}] \
                drive $drive plot $plot_number at [lindex [dict get $table scale] $index] \
                scale_name [dict get $table scale_name] gate $gate bulk $bulk vg $g \
                vb [lindex [dict get $series $bulk] $index]]
        }
        lappend found [list [dict get $best vgb] $best]
    }

    # Sort by |Vgb|, largest first; lsort is stable, so ties keep the netlist's order.
    return [lmap entry [lsort -real -decreasing -index 0 $found] {lindex $entry 1}]
}

# Read the options.
proc vmax::options {arguments} {
    variable usage
    global env
    set options [dict create -dir "" -netlist run.sp -raw vmax.raw -remove 0]
    if {[info exists env(SIGNOFF_DIR)]} {
        dict set options -dir $env(SIGNOFF_DIR)
    }
    if {[llength $arguments] % 2 != 0} {
        fail "an option has no value; $usage"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            fail "unknown option $option; $usage"
        }
        dict set options $option $value
    }
    if {[dict get $options -remove] ni {0 1}} {
        fail "-remove takes 0 or 1, not [dict get $options -remove]; $usage"
    }
    if {[dict get $options -dir] eq ""} {
        fail "no run folder: set SIGNOFF_DIR or give -dir; $usage"
    }
    if {![file isdirectory [dict get $options -dir]]} {
        fail "the run folder [dict get $options -dir] does not exist"
    }
    return $options
}

proc vmax::main {arguments} {
    set options [options $arguments]
    set folder [dict get $options -dir]
    set netlist [file join $folder [dict get $options -netlist]]
    set raw [file join $folder [dict get $options -raw]]

    # Read the netlist, then the raw file.
    set devices [read_devices $netlist]
    set plots [read_raw $raw]

    # Take each plot's node series once.
    set tables [lmap plot $plots {plot_series $devices $plot $raw}]
    unset plots

    # Find the worst case and print it.
    set worst [worst $devices $tables $raw]
    set volts [format %.4f [dict get $worst value]]
    set place "at [dict get $worst scale_name] [format %.6g [dict get $worst at]]"
    if {[dict get $worst plots] > 1} {
        append place " in plot [dict get $worst plot] of [dict get $worst plots]"
    }
    puts "vmax_v = $volts"
    puts "vmax: worst [dict get $worst path] ([dict get $worst model]) [dict get $worst quantity] $volts V $place"

    # Print the largest |Vgb|, then each device's, largest first.
    set rows [gate_bulk $devices $tables $raw]
    puts "vgb_max_v = [format %.4f [dict get [lindex $rows 0] vgb]]"
    foreach row $rows {
        set place "at [dict get $row scale_name] [format %.6g [dict get $row at]]"
        if {[llength $tables] > 1} {
            append place " in plot [dict get $row plot] of [llength $tables]"
        }
        puts [format "vgb: %s (%s) |Vgb| %.4f V, |Vgs| %.4f V, drive %.4f V %s; gate %s %.4f V, bulk %s %.4f V" \
            [dict get $row path] [dict get $row model] [dict get $row vgb] \
            [dict get $row vgs] [dict get $row drive] $place \
            [dict get $row gate] [dict get $row vg] [dict get $row bulk] [dict get $row vb]]
    }

    # Remove the raw file once every figure is printed, if asked; a run that
    # fails keeps it for you to read.
    if {[dict get $options -remove]} {
        file delete $raw
    }
}

# Run, and turn every failure into one error line.
if {[catch {vmax::main $argv} message options]} {
    if {[dict get $options -errorcode] eq "VMAX"} {
        puts stderr "vmax: error: $message"
    } else {
        puts stderr "vmax: error: internal: $message"
        puts stderr [dict get $options -errorinfo]
    }
    exit 1
}
exit 0
