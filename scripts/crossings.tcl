# milldam-guard block benches at the crossing corners

set config  crossings/milldam_guard.crossings.toml
set outroot build/crossings
set docfile doc/crossings.md
set slots   2

# Crossing corners: name and conditions, as crossings/milldam_guard.crossings.toml gives them
set crossings {
    slow_cold    {ss MOS, 3.0 V, -40 C, R and C wcs}
    fast_hot_3v0 {ff MOS, 3.0 V, 125 C, R and C bcs}
    ss_cold_bcs  {ss MOS, 3.0 V, -40 C, R and C bcs}
    ss_bcs       {ss MOS, 3.0 V, 27 C, R and C bcs}
    ff_wcs       {ff MOS, 3.6 V, 27 C, R and C wcs}
}

# Blocks: block, bench, and the figures shown as {name min max budget}
# ctl_clamp's budget is the headroom of the blocks it feeds: at 1.6 V the bias,
# both comparators and the gate driver still meet their own figures below, and
# at 2.85 V a control device with an input at a rail keeps 0.15 V below 3.0 V.
# An empty min or max is no bound; a figure with neither has no budget.
set blocks {
    pass_stack stack_drop {
        {drop_mv {} 200 {at most 200 mV (the stack_drop row)}}
        {vsd_p1_mv {} {} {}}
        {vsd_p2_mv {} {} {}}
        {vsd_p3_mv {} {} {}}
    }
    gate_driver driver_delay {
        {con_off_ns {} 400 {at most 400 ns, the whole trip-to-cut budget}}
        {flag_on_ns {} {} {}}
        {con_on_ns {} {} {}}
        {flag_off_ns {} {} {}}
        {boost_us {} {} {}}
    }
    ctl_clamp clamp_vctl {
        {vctl_vdd_v 1.6 2.85 {1.6 to 2.85 V, the headroom of the blocks it feeds}}
        {vctl_3v0_v 1.6 2.85 {1.6 to 2.85 V, the headroom of the blocks it feeds}}
        {vctl_8v0_v 1.6 2.85 {1.6 to 2.85 V, the headroom of the blocks it feeds}}
    }
    bias bias_unit {
        {unit_ua 0.5 1.5 {1 uA +-50%}}
        {start_us {} 2 {at most 2 us after VCTL reaches 1.9 V}}
        {vbn_v {} {} {}}
        {vctl_v {} {} {}}
    }
    divider divider_ratio {
        {ratio_mid {} {} {}}
        {ratio_hyst {} {} {}}
        {ratio_trim0 {} {} {}}
        {ratio_trim1 {} {} {}}
        {ratio_both {} {} {}}
        {trip_mid_v 3.72 3.92 {3.72 to 3.92 V (trip_rise)}}
        {hyst_mv 50 100 {50 to 100 mV (hysteresis)}}
        {shift_trim0_mv 20 60 {20 to 60 mV (trim0_shift)}}
        {shift_trim1_mv -100 -60 {-100 to -60 mV (trim1_shift)}}
        {shift_both_mv -60 -20 {-60 to -20 mV (trim_both_shift)}}
        {cmp_ok 1 {} {1: the comparator output was low, then high}}
    }
    comparator comparator_delay {
        {offset_rise_mv -10 10 {within 10 mV}}
        {offset_fall_mv -10 10 {within 10 mV}}
        {hyst_in_mv {} {} {}}
        {delay_ns {} 150 {at most 150 ns}}
    }
}

# What each bench does, for the file
set about {
    stack_drop       {pass_stack alone, CON, BOOST, PUON and DISON held at their on-state levels through the driver's output resistances, VCTL and VBN from ctl_clamp and bias, 10 mA and 100 pF on the rail; drop and each device's share at the corner's supply}
    driver_delay     {gate_driver fed by the comparator, whose input steps 100 mV either side of VREF through the divider's 112 kOhm; the pass stack's gates and 1 pF on FLAG as loads; each delay from the comparator output crossing half of VCTL, and the boost after the release}
    clamp_vctl       {ctl_clamp with the whole control path and the pass stack's gates and VCTL string as loads; VCTL averaged at the corner's supply, at 3.0 V and at 8 V on the pin}
    bias_unit        {bias on ctl_clamp, with the control path and the pass stack's sinks on VBN and VBP; one unit sink read through a PMOS diode at the end of a 10 us ramp, and the start time from VCTL reaching 1.9 V}
    divider_ratio    {divider with the comparator on its tap and driving its hysteresis switch, at the corner's supply; VREF moved to 0.6 V to raise the comparator output; straps tied through 1 Ohm; each ratio referred to the pin at VREF}
    comparator_delay {comparator fed by the divider and loaded by it and the gate driver; the pin ramped at 10 mV/us through the trip and back, then stepped 0.4 V in 20 ns; offset is the tap less VREF where the output crosses half of VCTL, delay is from the tap crossing VREF}
}

# Start one run in a free slot
proc start {bench corner} {
    global config outroot running order
    set out $outroot/${bench}_$corner
    set command [list signoff sim $config $bench --corner $corner --out $out]
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0 -buffering line
    set running($pipe) [list $bench $corner [clock seconds] {}]
    fileevent $pipe readable [list collect $pipe]
    puts "crossings: started $bench at $corner ([incr ::started] of [llength $order])"
    flush stdout
}

# Collect a run's lines, and close it at the end
proc collect {pipe} {
    global running output elapsed
    lassign $running($pipe) bench corner began lines
    while {[gets $pipe line] >= 0} {
        lappend lines $line
    }
    if {![eof $pipe]} {
        set running($pipe) [list $bench $corner $began $lines]
        return
    }
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    unset running($pipe)
    set output($bench,$corner) $lines
    set elapsed($bench,$corner) [expr {[clock seconds] - $began}]
    puts "crossings: finished $bench at $corner in $elapsed($bench,$corner) s"
    flush stdout
    incr ::finished
}

# Read a run's summary line: figures, a stop, or nothing
# signoff prints 'BENCH CORNER: name=value, ...', or the reason the run stopped.
proc parse {bench corner lines} {
    foreach line $lines {
        if {![regexp "^${bench} ${corner}(?: \[^:\]*)?: (.*)\$" $line -> rest]} {
            continue
        }
        set figures [dict create]
        foreach word [split [string map {", " \x01} $rest] \x01] {
            if {![regexp {^(\w+)=(\S+)$} $word -> name value]} {
                return [list stopped $rest]
            }
            dict set figures $name $value
        }
        return [list figures $figures]
    }
    return [list unread [join [lrange $lines end-4 end] " / "]]
}

# Judge one value against its bounds
proc judge {value min max} {
    if {$min eq {} && $max eq {}} {
        return none
    }
    if {![string is double -strict $value]} {
        return fail
    }
    if {($min ne {} && $value < $min) || ($max ne {} && $value > $max)} {
        return fail
    }
    return pass
}

# Queue every bench at every crossing
set order {}
foreach {block bench figures} $blocks {
    foreach {corner conditions} $crossings {
        lappend order [list $bench $corner]
    }
}
set started 0
set finished 0
array set running {}
file mkdir $outroot

# Run them, at most two at once
set queue $order
while {$finished < [llength $order]} {
    while {[array size running] < $slots && [llength $queue]} {
        set queue [lassign $queue next]
        start {*}$next
    }
    vwait finished
}

# Write the file: title, run, crossings
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set lines {}
lappend lines "# Block benches at the crossing corners" ""
lappend lines "scripts/crossings.tcl generated this file from its runs of $date (`make crossings`). It ran each block's own bench once at each crossing corner with"
lappend lines "" "    signoff sim $config BENCH --corner CORNER --out $outroot/BENCH_CORNER" ""
lappend lines "Every figure below is from the schematic (xschem netlists of the leaf blocks), from that bench at that corner on $date. Run `make crossings` to run them again and rewrite this file. Sign-off itself is judged only at the four corners of signoff/milldam_guard.toml; these runs show you how each block fares where the specification's ranges cross."
lappend lines "" "| Crossing | Conditions |" "|---|---|"
foreach {corner conditions} $crossings {
    lappend lines "| $corner | $conditions |"
}

# Write one table per block, and gather its failures
set failures {}
set unread {}
foreach {block bench figures} $blocks {
    lappend lines "" "## $block" ""
    lappend lines "Bench `$bench` (benches/$bench.sp): [dict get $about $bench]. Schematic, $date." ""
    set header "| Crossing |"
    set rule "|---|"
    set budgets "| budget |"
    foreach figure $figures {
        lassign $figure name min max budget
        append header " $name |"
        append rule "---|"
        append budgets " [expr {$budget eq {} ? {none} : $budget}] |"
    }
    append header " Result |"
    append rule "---|"
    append budgets " |"
    lappend lines $header $rule $budgets
    foreach {corner conditions} $crossings {
        lassign [parse $bench $corner $output($bench,$corner)] kind detail
        set row "| $corner |"
        if {$kind ne "figures"} {
            foreach figure $figures {
                append row " - |"
            }
            if {$kind eq "stopped"} {
                append row " stopped |"
                lappend failures "$block at $corner: the run of $bench stopped: $detail"
            } else {
                append row " not read |"
                lappend failures "$block at $corner: the output of $bench could not be read: $detail"
                lappend unread "$bench at $corner"
            }
            lappend lines $row
            continue
        }
        set missed {}
        foreach figure $figures {
            lassign $figure name min max budget
            if {![dict exists $detail $name]} {
                append row " not printed |"
                lappend missed $name
                lappend failures "$block at $corner: $bench printed no $name"
                continue
            }
            set value [dict get $detail $name]
            if {[judge $value $min $max] eq "fail"} {
                append row " $value (fail) |"
                lappend missed $name
                lappend failures "$block at $corner: $name = $value, budget $budget"
            } else {
                append row " $value |"
            }
        }
        append row [expr {[llength $missed] ? " fail |" : " pass |"}]
        lappend lines $row
    }
}

# Write every failure plainly
lappend lines "" "## Failures and stopped runs" ""
if {[llength $failures]} {
    lappend lines "Each line is one figure outside its budget, or one run that stopped or printed nothing, from the schematic on $date." ""
    foreach failure $failures {
        lappend lines "- $failure"
    }
} else {
    lappend lines "None: every figure with a budget met it at every crossing, from the schematic on $date."
}
set stream [open $docfile w]
puts $stream [join $lines \n]
close $stream
puts "crossings: wrote $docfile, [llength $failures] failures"

# Fail when a run's output could not be read
if {[llength $unread]} {
    puts stderr "crossings: could not read [join $unread {, }]"
    exit 1
}
