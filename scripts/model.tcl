# Model characterisation: block runs at one corner, the parameter set, and the model in Icarus
#
# Usage (command benches of signoff/milldam_guard.toml, from the project's root):
#   tclsh scripts/model.tcl trip    the `model` bench: parameters, the model's trip ramp and
#                                   the whole circuit's trip on transistors, compared
#   tclsh scripts/model.tcl check   the `model_check` bench: parameters, then the model's
#                                   self-checking bench, its reset test and its start test
#                                   (a pin already up at time 0), whose trip it compares with
#                                   the whole circuit's on transistors
# Reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD; writes its decks,
# logs, params.svh and params.md into SIGNOFF_DIR; exits non-zero when a run fails.
#
# | Parameter              | From                                                      |
# |------------------------|-----------------------------------------------------------|
# | RATIO_* , UV_RATIO     | benches/divider_ratio.sp: tap/pin at each code, REFUV/VREF |
# | UV_TAP_RATIO           | benches/divider_ratio.sp: UVTAP/pin at the mid code        |
# | VOS_RISE, VOS_FALL     | benches/comparator_delay.sp: input offsets                 |
# | R_ON                   | benches/stack_drop.sp: drop at 10 mA                       |
# | T_FLAG_ON, T_FLAG_OFF  | comparator delay plus benches/driver_delay.sp's FLAG delays |
# | T_CUT, T_ON            | comparator delay plus the trip run's CMP edge to the rail   |
# | I_REV0, I_REV33        | benches/reverse.sp: pin current at -5 V                     |

set root [pwd]
foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($v)]} { puts stderr "model: $v is not set"; exit 1 }
}
set dir $env(SIGNOFF_DIR)
set mode [lindex $argv 0]
if {$mode ni {trip check}} { puts stderr "usage: tclsh scripts/model.tcl trip|check"; exit 1 }

# Stop with a message.
proc fail {msg} { puts stderr "model: $msg"; exit 1 }

# Load the kit's compact models in every ngspice run of this folder.
source [file join $root scripts kit.tcl]
write_spiceinit $dir

# Write a deck from a bench: its title, the corner's header and cells, its body with the
# project's includes made absolute, and extra control lines after the line that matches.
proc deck {name bench {after ""} {extra {}}} {
    global root dir env
    set f [open [file join $root benches $bench.sp] r]
    set lines [split [read $f] \n]
    close $f
    set out [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        lappend out $line
        if {$after ne "" && [string match $after $line]} { lappend out {*}$extra }
    }
    set f [open [file join $dir $name.sp] w]
    puts $f [join $out \n]
    close $f
}

# Run a deck and return its figures; a failed run, a NaN or a missing figure stops.
proc run {name want} {
    global dir
    set log [file join $dir $name.log]
    set code [catch {exec sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2>&1"} msg]
    set f [open $log r]; set text [read $f]; close $f
    if {$code || [regexp -nocase {timestep too small|simulation\(s\) aborted|error} $text]} {
        fail "$name.sp failed; see $log"
    }
    set figs [figures $text]
    foreach k $want {
        if {![dict exists $figs $k] || ![string is double -strict [dict get $figs $k]]} {
            fail "$name.sp printed no $k; see $log"
        }
    }
    return $figs
}

# ---- block runs at this corner ----
deck divider divider_ratio "meas tran vref_v avg v(vref) from=18u to=20u" {
    "meas tran refuv_v avg v(refuv) from=18u to=20u"
    "let uv_ratio = refuv_v / vref_v"
    "echo \"uv_ratio = $&uv_ratio\""
    "let uvtap_of_pin = v(uvtap)/v(vpin)"
    "meas tran uv_tap_ratio avg uvtap_of_pin from=18u to=20u"
    "echo \"uv_tap_ratio = $&uv_tap_ratio\""
}
set d [run divider {ratio_mid ratio_hyst ratio_trim0 ratio_trim1 ratio_both uv_ratio uv_tap_ratio}]
deck comparator comparator_delay
set c [run comparator {offset_rise_mv offset_fall_mv delay_ns}]
deck driver driver_delay
set g [run driver {flag_on_ns flag_off_ns}]
deck stack stack_drop
set s [run stack {drop_mv}]
deck reverse reverse
set r [run reverse {ipin_rail0_ma ipin_rail33_ma}]

# ---- the whole circuit's trip on transistors, with the rail's cut and return ----
deck circuit trip "meas tran fall_v find v(vpin) at=\$&t_fall" {
    "meas tran vref_at find v(vref) at=$&t_rise"
    "meas tran t_cut when v(vrail)=1.0 fall=1 from=$&t_rise"
    "meas tran t_back when v(vrail)=3.0 rise=1 from=$&t_fall"
    "let cut_ns = (t_cut - t_rise)*1e9"
    "let on_ns = (t_back - t_fall)*1e9"
    "echo \"vref_at = $&vref_at\""
    "echo \"cut_ns = $&cut_ns\""
    "echo \"on_ns = $&on_ns\""
}
set t [run circuit {rise_v hyst_mv vref_at cut_ns on_ns}]

# ---- the parameter set ----
set comp_ns [dict get $c delay_ns]
set p [dict create \
    RATIO_MID [dict get $d ratio_mid] RATIO_HYST [dict get $d ratio_hyst] \
    RATIO_TRIM0 [dict get $d ratio_trim0] RATIO_TRIM1 [dict get $d ratio_trim1] \
    RATIO_BOTH [dict get $d ratio_both] UV_RATIO [dict get $d uv_ratio] \
    UV_TAP_RATIO [dict get $d uv_tap_ratio] \
    VOS_RISE [expr {[dict get $c offset_rise_mv] / 1000.0}] \
    VOS_FALL [expr {[dict get $c offset_fall_mv] / 1000.0}] \
    R_ON [expr {[dict get $s drop_mv] / 1000.0 / 10e-3}] \
    T_CUT [expr {$comp_ns + [dict get $t cut_ns]}] T_ON [expr {$comp_ns + [dict get $t on_ns]}] \
    T_FLAG_ON [expr {$comp_ns + [dict get $g flag_on_ns]}] \
    T_FLAG_OFF [expr {$comp_ns + [dict get $g flag_off_ns]}] \
    I_REV0 [expr {[dict get $r ipin_rail0_ma] / 1000.0}] \
    I_REV33 [expr {[dict get $r ipin_rail33_ma] / 1000.0}]]
set plist {}
dict for {k v} $p { lappend plist ".$k\([format %.6g $v]\)" }
set f [open [file join $dir params.svh] w]
puts $f "// milldam_guard model parameters at $env(SIGNOFF_CORNER), written by scripts/model.tcl; do not edit"
puts $f "`define MG_PARAMS [join $plist {, }]"
puts $f "`define MG_VREF [dict get $t vref_at]"
puts $f "`define MG_VDD $env(SIGNOFF_VDD)"
close $f
set f [open [file join $dir params.md] w]
puts $f "# milldam_guard model parameters at $env(SIGNOFF_CORNER), written by scripts/model.tcl\n"
puts $f "| Parameter | Value |\n|---|---|"
dict for {k v} $p { puts $f "| $k | [format %.6g $v] |" }
close $f

# Compile and run SystemVerilog in Icarus; return what it printed.
proc icarus {name files} {
    global root dir
    set out [file join $dir $name.vvp]
    set srcs [lmap x $files {file join $root model $x}]
    if {[catch {exec iverilog -g2012 -I $dir -I [file join $root model] -o $out {*}$srcs 2>@1} msg]} { fail "iverilog $name: $msg" }
    if {[catch {exec vvp -n $out} text]} { fail "vvp $name: $text" }
    set f [open [file join $dir $name.log] w]; puts $f $text; close $f
    return $text
}

if {$mode eq "trip"} {
    # run the model on the trip ramp and compare its rising trip with the transistors
    set m [figures [icarus trip {milldam_guard.sv tb_trip.sv}]]
    foreach k {rise_v fall_v} {
        if {![dict exists $m $k] || [dict get $m $k] < 0} { fail "the model's trip ramp gave no $k" }
    }
    set rise [dict get $m rise_v]
    puts "circuit_rise_v = [dict get $t rise_v]"
    puts "circuit_hyst_mv = [dict get $t hyst_mv]"
    puts "rise_v = $rise"
    puts "hyst_mv = [expr {($rise - [dict get $m fall_v]) * 1000}]"
    puts "trip_error_mv = [expr {abs($rise - [dict get $t rise_v]) * 1000}]"
} else {
    # run the self-checking bench, the reset test and the start test
    set m [figures [icarus check {milldam_guard.sv tb_milldam_guard.sv}]]
    set z [figures [icarus reset {milldam_guard.sv tb_reset.sv}]]
    set st [figures [icarus start {milldam_guard.sv tb_start.sv}]]
    if {![dict exists $m failures] || ![dict exists $m checks]} { fail "the self-checking bench printed no count" }
    if {![dict exists $z unknown_outputs]} { fail "the reset test printed no count" }
    if {![dict exists $st start_failures]} { fail "the start test printed no count" }
    puts "checks = [dict get $m checks]"
    puts "failures = [dict get $m failures]"
    puts "unknown_outputs = [dict get $z unknown_outputs]"
    puts "start_failures = [dict get $st start_failures]"
    # compare the start test's trip with the circuit's; no trip prints no figure, and its row fails
    puts "circuit_rise_v = [dict get $t rise_v]"
    if {[dict exists $st start_trip_v]} {
        puts "start_trip_v = [dict get $st start_trip_v]"
        puts "start_trip_error_mv = [expr {abs([dict get $st start_trip_v] - [dict get $t rise_v]) * 1000}]"
    } else {
        puts "start test: the comparator did not rise on the ramp to 8 V, so no start_trip_error_mv"
    }
}
