# Datasheet plots: fresh ngspice runs of the whole circuit, drawn to PNG with ImageMagick
#
# Usage: tclsh scripts/plots.tcl   (make plots, after make netlist layout extract)
# Simulates the top level with the extracted pass stack and the other blocks' schematics,
# in build/plots/, one ngspice process a run and at most six at once, and writes:
#
# | File                    | Curves                                                        |
# |-------------------------|---------------------------------------------------------------|
# | doc/drop_vs_load.png    | VPIN - VRAIL against load, 0 to 20 mA, pin at 3.0 V, 4 corners |
# | doc/step_8v.png         | VPIN, VRAIL and FLAG through the 3.3 to 8 V step at tt         |
# | doc/trip_vs_temp.png    | rising and falling trip against temperature, tt, -40 to 125 C  |
#
# Needs ngspice, the kit under PDK_ROOT, and ImageMagick's convert. Stops on any failed run.

set root [pwd]
set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]/ihp-sg13g2/libs.tech/ngspice
set work [file join $root build plots]
file mkdir $work

# Stop with a message.
proc fail {msg} { puts stderr "plots: $msg"; exit 1 }

foreach f {build/netlist/gate_driver.spice build/extracted/pass_stack_merged.spice} {
    if {![file exists [file join $root $f]]} { fail "no $f: run make netlist layout extract first" }
}

# Load the kit's compact models in every run.
source [file join $root scripts kit.tcl]
write_spiceinit $work

# Corners of the specification: process, passives, supply, temperature.
set corners {
    tt        {tt typ 3.3 27}
    slow_hot  {ss wcs 3.0 125}
    slow_cold {ss wcs 3.0 -40}
    fast_hot  {ff bcs 3.6 125}
}

# Write one deck: the corner's models, the cells, the top level and the stimulus.
proc deck {name corner vdd temp body} {
    global root kit work
    lassign $corner proc pass
    set dio [dict get {tt dio_tt ss dio_ss ff dio_ff} $proc]
    set lines [list "* $name" \
        ".lib $kit/models/cornerMOSlv.lib mos_$proc" ".lib $kit/models/cornerMOShv.lib mos_$proc" \
        ".lib $kit/models/cornerRES.lib res_$pass" ".lib $kit/models/cornerCAP.lib cap_$pass" \
        ".lib $kit/models/cornerHBT.lib hbt_$pass" ".lib $kit/models/cornerDIO.lib $dio" \
        ".option method=gear reltol=1e-4 trtol=1" ".temp $temp" ".param vdd=$vdd"]
    foreach c {gate_driver ctl_clamp bias divider comparator} {
        lappend lines ".include $root/build/netlist/$c.spice"
    }
    lappend lines ".include $root/build/extracted/pass_stack_merged.spice" \
        ".include $root/spice/well_junction.spice" \
        ".include $root/spice/milldam_guard.spice" $body ".end"
    set f [open [file join $work $name.sp] w]
    puts $f [join $lines \n]
    close $f
}

# The circuit around the IP: pin source, reference, rail load and FLAG load.
set around {
vsupply supply 0 pwl(0 0 10u {vdd} SUPPLY)
rsupply supply vpin 1
bref refsource 0 v = min(1.2, 0.6*v(supply))
rref refsource vref 10k
xcload vrail 0 cap_cmim w=258.2e-6 l=258.2e-6 m=1
xcflag flag 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xdut vpin vrail 0 vref trim0 trim1 flag milldam_guard
}

# ---- the decks ----
set runs {}
dict for {name c} $corners {
    lassign $c proc pass vdd temp
    # drop against load: pin at 3.0 V, load ramped 0 to 20 mA from 20 to 120 us
    set body [string map {SUPPLY "120u {vdd}"} $around]
    append body "iload vrail 0 pwl(0 0 20u 0 120u 20m)\n"
    append body ".control\ntran 50n 120u 0 100n uic\n"
    append body "let iload_ma = (time - 20u) / 100u * 20\nlet drop_mv = (v(vpin) - v(vrail)) * 1000\n"
    append body "wrdata $work/drop_$name.txt iload_ma drop_mv\n.endc"
    deck drop_$name [list $proc $pass] 3.0 $temp $body
    lappend runs drop_$name
}
set body [string map {SUPPLY "40u {vdd} 50u 8 90u 8"} $around]
append body "rload vrail 0 330\n.control\ntran 20n 90u 0 20n uic\n"
append body "wrdata $work/step.txt v(vpin) v(vrail) v(flag)\n.endc"
deck step_tt {tt typ} 3.3 27 $body
lappend runs step_tt
foreach temp {-40 0 27 85 125} {
    set body [string map {SUPPLY "20u {vdd} 25u 3.7 50u 3.95 53u 3.95 88u 3.6"} $around]
    append body "rload vrail 0 330\n.control\ntran 20n 88u 0 20n uic\n"
    append body "let above = v(xdut.cmp) - v(xdut.vctl)/2\n"
    append body "meas tran t_rise when above=0 rise=1 from=25u\nmeas tran t_fall when above=0 fall=1 from=50u\n"
    append body "meas tran rise_v find v(vpin) at=\$&t_rise\nmeas tran fall_v find v(vpin) at=\$&t_fall\n"
    append body "echo \"trip $temp \$&rise_v \$&fall_v\" > $work/trip_$temp.txt\n.endc"
    deck trip_$temp {tt typ} 3.3 $temp $body
    lappend runs trip_$temp
}

# ---- run them, six at a time ----
puts "plots: running [llength $runs] simulations in $work"
set f [open [file join $work runs.txt] w]
foreach r $runs { puts $f "ngspice -b $r.sp > $r.log 2>&1" }
close $f
if {[catch {exec sh -c "cd '$work' && xargs -P 6 -I{} sh -c '{}' < runs.txt"} msg]} {
    fail "a run failed: $msg"
}
foreach r $runs {
    set f [open [file join $work $r.log] r]; set log [read $f]; close $f
    if {[regexp -nocase {timestep too small|aborted|error} $log]} { fail "$r failed; see $work/$r.log" }
}

# Read wrdata columns: x y pairs after the first column of each pair.
proc columns {file} {
    set f [open $file r]
    set rows {}
    foreach line [split [read $f] \n] {
        if {[llength $line] >= 2 && [string is double -strict [lindex $line 0]]} { lappend rows $line }
    }
    close $f
    if {[llength $rows] == 0} { fail "no data in $file" }
    return $rows
}

# Draw one plot: curves are {label colour {x y x y ...}}; writes PNG through ImageMagick.
proc plot {png title xlabel ylabel xr yr curves caption} {
    global work
    lassign $xr x0 x1 xt
    lassign $yr y0 y1 yt
    set W 900; set H 560; set L 80; set R 20; set T 60; set B 100
    set pw [expr {$W - $L - $R}]; set ph [expr {$H - $T - $B}]
    set sx [expr {double($pw) / ($x1 - $x0)}]; set sy [expr {double($ph) / ($y1 - $y0)}]
    set mvg [list "viewbox 0 0 $W $H" "fill #ffffff" "rectangle 0,0 $W,$H"]
    # frame, grid and ticks
    lappend mvg "stroke #bbbbbb" "stroke-width 1" "fill none"
    for {set x $x0} {$x <= $x1 + 1e-9} {set x [expr {$x + $xt}]} {
        set px [expr {$L + ($x - $x0) * $sx}]
        lappend mvg "line $px,$T $px,[expr {$T + $ph}]"
    }
    for {set y $y0} {$y <= $y1 + 1e-9} {set y [expr {$y + $yt}]} {
        set py [expr {$T + $ph - ($y - $y0) * $sy}]
        lappend mvg "line $L,$py [expr {$L + $pw}],$py"
    }
    lappend mvg "stroke #000000" "rectangle $L,$T [expr {$L + $pw}],[expr {$T + $ph}]"
    lappend mvg "stroke none" "fill #000000" "font-size 14"
    for {set x $x0} {$x <= $x1 + 1e-9} {set x [expr {$x + $xt}]} {
        set px [expr {$L + ($x - $x0) * $sx - 10}]
        lappend mvg "text $px,[expr {$T + $ph + 18}] '[format %g $x]'"
    }
    for {set y $y0} {$y <= $y1 + 1e-9} {set y [expr {$y + $yt}]} {
        set py [expr {$T + $ph - ($y - $y0) * $sy + 5}]
        lappend mvg "text [expr {$L - 50}],$py '[format %g $y]'"
    }
    lappend mvg "font-size 18" "text $L,35 '$title'" "font-size 15"
    lappend mvg "text [expr {$L + $pw / 2 - 60}],[expr {$T + $ph + 42}] '$xlabel'"
    lappend mvg "text [expr {$L + 5}],[expr {$T + 18}] '$ylabel'"
    # curves and legend
    set ly [expr {$T + 20}]
    foreach c $curves {
        lassign $c label colour pts
        set poly {}
        foreach {x y} $pts {
            if {$x < $x0 || $x > $x1} continue
            set y [expr {min(max($y, $y0), $y1)}]
            lappend poly "[format %.1f [expr {$L + ($x - $x0) * $sx}]],[format %.1f [expr {$T + $ph - ($y - $y0) * $sy}]]"
        }
        if {[llength $poly] < 2} { fail "$png: curve $label has no points in range" }
        lappend mvg "fill none" "stroke $colour" "stroke-width 2" "polyline [join $poly { }]"
        lappend mvg "stroke none" "fill $colour" "text [expr {$L + $pw - 190}],$ly '$label'"
        incr ly 20
    }
    lappend mvg "fill #444444" "font-size 12" "text $L,[expr {$H - 35}] '$caption'"
    set f [open [file join $work [file rootname [file tail $png]].mvg] w]
    puts $f [join $mvg \n]
    close $f
    if {[catch {exec convert mvg:[file join $work [file rootname [file tail $png]].mvg] -colors 64 $png} msg]} {
        fail "convert $png: $msg"
    }
    if {[file size $png] > 200000} { fail "$png is over 200 kB" }
    puts "plots: wrote $png ([expr {[file size $png] / 1024}] kB)"
}

set colours {tt #1f77b4 slow_hot #d62728 slow_cold #2ca02c fast_hot #ff7f0e}
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set made "scripts/plots.tcl, ngspice, extracted pass stack and schematic control blocks, $date"

# drop against load
set curves {}
foreach name [dict keys $corners] {
    set pts {}
    foreach row [columns [file join $work drop_$name.txt]] { lappend pts [lindex $row 1] [lindex $row 3] }
    lappend curves [list $name [dict get $colours $name] $pts]
}
plot [file join $root doc drop_vs_load.png] "milldam-guard: drop against load, pin at 3.0 V" \
    "load current (mA)" "VPIN - VRAIL (mV)" {0 20 2} {0 250 25} $curves \
    "Fresh simulations by $made. Limit: 200 mV at 10 mA."

# the 3.3 to 8 V step
set pin {}; set rail {}; set flag {}
foreach row [columns [file join $work step.txt]] {
    set t [expr {[lindex $row 0] * 1e6}]
    lappend pin $t [lindex $row 1]
    lappend rail $t [lindex $row 3]
    lappend flag $t [lindex $row 5]
}
plot [file join $root doc step_8v.png] "milldam-guard: 3.3 to 8 V step in 10 us at tt, 10 mA and 100 pF" \
    "time (us)" "voltage (V)" {30 90 10} {0 8.5 1} \
    [list [list VPIN #1f77b4 $pin] [list VRAIL #d62728 $rail] [list FLAG #2ca02c $flag]] \
    "Fresh simulation by $made. Limits: rail at most 4.1 V."

# trip against temperature
set rise {}; set fall {}
foreach temp {-40 0 27 85 125} {
    set f [open [file join $work trip_$temp.txt] r]; set line [string trim [read $f]]; close $f
    lassign $line - t r fl
    if {![string is double -strict $r] || ![string is double -strict $fl]} { fail "trip at $temp C: $line" }
    lappend rise $temp $r
    lappend fall $temp $fl
}
plot [file join $root doc trip_vs_temp.png] "milldam-guard: trip of the pin against temperature, tt, mid code" \
    "temperature (C)" "pin (V)" {-40 125 15} {3.70 3.90 0.02} \
    [list [list rising #d62728 $rise] [list falling #1f77b4 $fall]] \
    "Fresh simulations by $made. Limits: rising 3.72 to 3.92 V."
