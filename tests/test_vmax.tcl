# Tests of the worst-device-voltage script

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts vmax.tcl]
set cases [file join $here cases vmax]
set tclsh [info nameofexecutable]
source [file join [file dirname [file normalize [info script]]] harness.tcl]

# Make a scratch folder for raw files; it is removed at the end.
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary vmax-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

# Write a raw file as ngspice does: names, then one row of values a point.
proc write_raw {path names rows {form binary} {points ""}} {
    if {$points eq ""} {
        set points [llength $rows]
    }
    set header [list "Title: * vmax test plot" "Date: Thu Jan  1 00:00:00  1970" \
        "Plotname: Transient Analysis" "Flags: real" \
        "No. Variables: [llength $names]" "No. Points: $points" "Variables:"]
    set index 0
    foreach name $names {
        set type [expr {$name eq "time" ? "time" : [string match i(* $name] ? "current" : "voltage"}]
        lappend header "\t$index\t$name\t$type"
        incr index
    }
    set channel [open $path ab]
    if {$form eq "binary"} {
        puts -nonewline $channel "[join $header \n]\nBinary:\n"
        puts -nonewline $channel [binary format q* [concat {*}$rows]]
    } else {
        puts -nonewline $channel "[join $header \n]\nValues:\n"
        set point 0
        foreach row $rows {
            puts -nonewline $channel " $point"
            foreach value $row {
                puts $channel "\t[format %.15e $value]"
            }
            puts $channel ""
            incr point
        }
    }
    close $channel
}

# Give each test a fresh folder.
proc folder {name} {
    global scratch
    set path [file join $scratch $name]
    file mkdir $path
    return $path
}

# Run the script; return its exit code, output and error text.
proc vmax {arguments} {
    global tclsh script scratch
    set out [file join $scratch stdout.txt]
    set err [file join $scratch stderr.txt]
    set code 0
    if {[catch {exec $tclsh $script {*}$arguments > $out 2> $err} message options]} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "the script did not run: $message"
        }
        set code [lindex $errorcode 2]
    }
    set result [dict create code $code]
    foreach {key path} [list stdout $out stderr $err] {
        set channel [open $path r]
        dict set result $key [string trimright [read $channel] \n]
        close $channel
    }
    return $result
}

# Check that a run began with exactly this figure and this line.
proc expect_figure {result figure line} {
    set shown "exit [dict get $result code], output \"[dict get $result stdout]\", errors \"[dict get $result stderr]\""
    if {[dict get $result code] != 0} {
        error "expected success; $shown"
    }
    set expected "vmax_v = $figure\n$line"
    set first [join [lrange [split [dict get $result stdout] \n] 0 1] \n]
    if {$first ne $expected} {
        error "expected \"$expected\"; $shown"
    }
}

# Check that a run's |Vgb| part is exactly this figure and these device lines.
proc expect_vgb {result figure lines} {
    set shown "exit [dict get $result code], output \"[dict get $result stdout]\", errors \"[dict get $result stderr]\""
    if {[dict get $result code] != 0} {
        error "expected success; $shown"
    }
    set expected [join [list "vgb_max_v = $figure" {*}$lines] \n]
    set rest [join [lrange [split [dict get $result stdout] \n] 2 end] \n]
    if {$rest ne $expected} {
        error "expected \"$expected\" after the vmax lines; $shown"
    }
}

# Check that a run failed with an error line and no figure.
proc expect_failure {result {fragment ""}} {
    set shown "exit [dict get $result code], output \"[dict get $result stdout]\", errors \"[dict get $result stderr]\""
    if {[dict get $result code] == 0} {
        error "expected failure; $shown"
    }
    if {[regexp -line {^\s*(vmax_v|vgb_max_v)\s*=|^vgb:} [dict get $result stdout]]} {
        error "printed a figure; $shown"
    }
    if {![regexp -line {^vmax: error: } [dict get $result stderr]]} {
        error "no \"vmax: error:\" line; $shown"
    }
    if {$fragment ne "" && [string first $fragment [dict get $result stderr]] < 0} {
        error "the error does not say \"$fragment\"; $shown"
    }
}


# Nodes of two_level.sp: XDUT.XS1.XM1 (pmos) d=vpin g=vctl s=xdut.xs1.mid
# b=xdut.nwell; XDUT.XS1.XM2 (nmos) d=xdut.xs1.mid g=vctl s=0 b=0. The
# current i(vpin) sits among the voltages to catch a column slip.
set two_level_deck [file join $cases two_level.sp]
set two_level_names {time v(vpin) i(vpin) v(vctl) v(xdut.nwell) v(xdut.xs1.mid)}

#   time  vpin  i     vctl  nwell  mid
set two_level_rows {
    {0     0.0   0.0   0.0   0.0    0.0}
    {1e-6  3.3  -9.9   1.0   3.3    1.2}
    {2e-6  5.0  -9.9   0.9   4.6    2.0}
    {3e-6  3.3  -9.9   1.0   3.3    1.0}
}

# At 2 us, XM1 has vgs = 0.9 - 2.0 = -1.1, vds = 5.0 - 2.0 = 3.0 and
# vgd = 0.9 - 5.0 = -4.1, so the answer is |vgd| = 4.1 V; XM2 stays at or
# below 2.0 V throughout. A d-s swap reports vgs; a g-b swap gives 3.0
# (nwell 4.6 for vctl); dropping the sign gives 3.0; a factor of 2 gives
# 8.2 or 2.05.
set two_level_line "vmax: worst XDUT.XS1.XM1 (sg13_hv_pmos) vgd 4.1000 V at time 2e-06"

# |Vgb| of XM1 peaks at 2 us, 0.9 - 4.6 = -3.7 V, with |Vgs| 1.1 V and drive
# max(2.0, 5.0) - 0.9 = 4.1 V; XM2's is vctl, 1.0 V first at 1 us, drive 1.0 V.
set two_level_vgb {
    "vgb: XDUT.XS1.XM1 (sg13_hv_pmos) |Vgb| 3.7000 V, |Vgs| 1.1000 V, drive 4.1000 V at time 2e-06; gate vctl 0.9000 V, bulk xdut.nwell 4.6000 V"
    "vgb: XDUT.XS1.XM2 (sg13_hv_nmos) |Vgb| 1.0000 V, |Vgs| 1.0000 V, drive 1.0000 V at time 1e-06; gate vctl 1.0000 V, bulk 0 0.0000 V"
}

test "two-level deck, binary raw, known answer" {
    set path [folder two_level_binary]
    write_raw [file join $path vmax.raw] $two_level_names $two_level_rows
    set result [vmax [list -dir $path -netlist $two_level_deck]]
    expect_figure $result 4.1000 $two_level_line
    expect_vgb $result 3.7000 $two_level_vgb
}

test "two-level deck, ascii raw gives the same answer" {
    set path [folder two_level_ascii]
    write_raw [file join $path binary.raw] $two_level_names $two_level_rows
    write_raw [file join $path ascii.raw] $two_level_names $two_level_rows ascii
    set binary [vmax [list -dir $path -netlist $two_level_deck -raw binary.raw]]
    set ascii [vmax [list -dir $path -netlist $two_level_deck -raw ascii.raw]]
    expect_figure $ascii 4.1000 $two_level_line
    if {[dict get $ascii stdout] ne [dict get $binary stdout]} {
        error "ascii \"[dict get $ascii stdout]\" differs from binary \"[dict get $binary stdout]\""
    }
}

test "run folder and file names from SIGNOFF_DIR" {
    set path [folder default_names]
    file copy [file join $cases two_level.sp] [file join $path run.sp]
    file copy [file join $cases two_level_cells.spice] $path
    write_raw [file join $path vmax.raw] $two_level_names $two_level_rows
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $path
    try {
        expect_figure [vmax {}] 4.1000 $two_level_line
    } finally {
        unset env(SIGNOFF_DIR)
        array set env $saved
    }
}

# Two plots, as `set appendwrite` leaves them. In plot 1 at 1 us, XM2 has
# vds = 3.5 V and XM1 vgd = 0.2 - 3.6 = -3.4 V; plot 2 is the table above.
test "appended second plot is read too" {
    set path [folder two_plots]
    set raw [file join $path vmax.raw]
    write_raw $raw $two_level_names {
        {0     0.0  0.0  0.0  0.0  0.0}
        {1e-6  3.6  0.0  0.2  3.6  3.5}
    }
    write_raw $raw $two_level_names $two_level_rows
    expect_figure [vmax [list -dir $path -netlist $two_level_deck]] 4.1000 "$two_level_line in plot 2 of 2"
}

# Devices of row.sp: XM1, XM2 (nmos) and XM3 (pmos), each with d=dN g=gN s=b=0,
# so vgs = g, vds = d and vgd = g - d.
set row_deck [file join $cases row.sp]
set row_names {time v(d1) v(g1) v(d2) v(g2) v(d3) v(g3)}

# Unequal drains, g = 0.2: XM1 2.5 V, XM2 1.5 V, XM3 1.0 V at 1 us, then the reverse.
test "worst device first in the netlist" {
    set path [folder device_first]
    write_raw [file join $path vmax.raw] $row_names {
        {0     0.0 0.0 0.0 0.0 0.0 0.0}
        {1e-6  2.5 0.2 1.5 0.2 1.0 0.2}
        {2e-6  0.1 0.1 0.1 0.1 0.1 0.1}
    }
    expect_figure [vmax [list -dir $path -netlist $row_deck]] 2.5000 \
        "vmax: worst XM1 (sg13_hv_nmos) vds 2.5000 V at time 1e-06"
}

test "worst device last in the netlist" {
    set path [folder device_last]
    write_raw [file join $path vmax.raw] $row_names {
        {0     0.0 0.0 0.0 0.0 0.0 0.0}
        {1e-6  1.0 0.2 1.5 0.2 2.5 0.2}
        {2e-6  0.1 0.1 0.1 0.1 0.1 0.1}
    }
    expect_figure [vmax [list -dir $path -netlist $row_deck]] 2.5000 \
        "vmax: worst XM3 (sg13_hv_pmos) vds 2.5000 V at time 1e-06"
}

# Equal drains 2.5 V on XM1 and XM3 at 1 us and 2 us: the first of each is named.
test "ties name the first device and the first point" {
    set path [folder ties]
    write_raw [file join $path vmax.raw] $row_names {
        {0     0.0 0.0 0.0 0.0 0.0 0.0}
        {1e-6  2.5 0.2 1.5 0.2 2.5 0.2}
        {2e-6  2.5 0.2 1.5 0.2 2.5 0.2}
    }
    expect_figure [vmax [list -dir $path -netlist $row_deck]] 2.5000 \
        "vmax: worst XM1 (sg13_hv_nmos) vds 2.5000 V at time 1e-06"
}

# XM2's drain 2.4, 1.0, 1.6 V with g2 = 0.1, so vds 2.4 V at 0; then reversed.
test "worst time point first" {
    set path [folder time_first]
    write_raw [file join $path vmax.raw] $row_names {
        {0     0.3 0.1 2.4 0.1 0.3 0.1}
        {1e-6  0.3 0.1 1.0 0.1 0.3 0.1}
        {2e-6  0.3 0.1 1.6 0.1 0.3 0.1}
    }
    expect_figure [vmax [list -dir $path -netlist $row_deck]] 2.4000 \
        "vmax: worst XM2 (sg13_hv_nmos) vds 2.4000 V at time 0"
}

test "worst time point last" {
    set path [folder time_last]
    write_raw [file join $path vmax.raw] $row_names {
        {0     0.3 0.1 1.6 0.1 0.3 0.1}
        {1e-6  0.3 0.1 1.0 0.1 0.3 0.1}
        {2e-6  0.3 0.1 2.4 0.1 0.3 0.1}
    }
    expect_figure [vmax [list -dir $path -netlist $row_deck]] 2.4000 \
        "vmax: worst XM2 (sg13_hv_nmos) vds 2.4000 V at time 2e-06"
}

# XM2 at 1 us, every other node at 0.1 V:
#   g2 = 2.2, d2 = 0.5:  vgs 2.2, vds 0.5, vgd 1.7
#   g2 = 0.4, d2 = 2.3:  vgs 0.4, vds 2.3, vgd -1.9
#   g2 = 1.2, d2 = -1.1: vgs 1.2, vds -1.1, vgd 2.3
foreach {quantity gate drain figure} {vgs 2.2 0.5 2.2000 vds 0.4 2.3 2.3000 vgd 1.2 -1.1 2.3000} {
    test "$quantity is the worst" {
        set path [folder quantity_$quantity]
        write_raw [file join $path vmax.raw] $row_names [list \
            {0     0.1 0.1 0.1 0.1 0.1 0.1} \
            [list 1e-6 0.1 0.1 $drain $gate 0.1 0.1] \
            {2e-6  0.1 0.1 0.1 0.1 0.1 0.1}]
        expect_figure [vmax [list -dir $path -netlist $row_deck]] $figure \
            "vmax: worst XM2 (sg13_hv_nmos) $quantity $figure V at time 1e-06"
    }
}

# extracted.sp holds pass_stack twice, the extracted M-form copy first; ngspice
# keeps the first, whose inner node is xdut.a_n40_120#. VSS is on gnd.
#   XDUT.M0 pmos d=vpin g=gate s=mid b=vpin:  vgs 0.3-2.1 = -1.8, vds 1.2, vgd 0.3-3.3 = -3.0
#   XDUT.M1 pmos d=mid g=gate s=vrail b=vrail: vgs 0.3-3.2 = -2.9, vds -1.1, vgd -1.8
#   XDUT.M2 nmos d=gate g=s=b=0:                vds 0.3
test "extracted M-form cell, first definition kept" {
    set path [folder extracted]
    write_raw [file join $path vmax.raw] {time v(vpin) v(vrail) v(gate) v(xdut.a_n40_120#) v(xdut.a_55_10#)} {
        {0     0.0 0.0 0.0 0.0 0.0}
        {1e-6  3.3 3.2 0.3 2.1 0.3}
    }
    expect_figure [vmax [list -dir $path -netlist [file join $cases extracted.sp]]] 3.0000 \
        "vmax: worst XDUT.M0 (sg13_hv_pmos) vgd 3.0000 V at time 1e-06"
}

# Devices of gate_bulk.sp, each terminal on its own node:
#   XM1 nmos d1 g1 s1 b1, XM2 pmos d2 g2 s2 b2, XM3 pmos d3 g3 s3 b3
set gate_bulk_deck [file join $cases gate_bulk.sp]
set gate_bulk_names {time v(d1) v(g1) v(s1) v(b1) v(d2) v(g2) v(s2) v(b2) v(d3) v(g3) v(s3) v(b3)}

#   time  d1  g1  s1  b1    d2  g2  s2  b2   d3  g3  s3  b3
set gate_bulk_rows {
    {0    0.0 0.0 0.0 0.0   0.0 0.0 0.0 0.0  0.0 0.0 0.0 0.0}
    {1e-6 0.4 3.0 0.2 0.0   1.0 1.0 1.0 1.0  1.0 1.0 2.0 2.0}
    {2e-6 2.9 4.1 3.6 -0.5  0.5 0.5 0.5 0.5  2.9 0.3 1.6 3.8}
    {3e-6 0.0 1.0 0.0 0.0   3.0 4.0 3.3 0.8  2.0 2.0 2.0 2.0}
}

# XM1 at 2 us: Vgb 4.1 + 0.5 = 4.6, |Vgs| 0.5, drive 4.1 - min(3.6, 2.9) = 1.2.
# XM3 at 2 us: Vgb 0.3 - 3.8 = -3.5, |Vgs| 1.3, drive max(1.6, 2.9) - 0.3 = 2.6.
# XM2 at 3 us: Vgb 3.2, |Vgs| 0.7, drive max(3.3, 3.0) - 4.0 = -0.7, not inverted.
# The largest |Vgs| is XM1's 2.8 V at 1 us, a point where its |Vgb| is only 3.0.
# A factor of 2 gives 9.2 or 2.3 V; swapping d and s gives |Vgs| 1.2, 2.6 and
# 1.0; swapping g and b gives |Vgs| 4.1, 2.2 and 2.5; the drives with the other
# type's sign are -0.5, -1.3 and 1.0.
set gate_bulk_vmax "vmax: worst XM1 (sg13_hv_nmos) vgs 2.8000 V at time 1e-06"
set gate_bulk_vgb {
    "vgb: XM1 (sg13_hv_nmos) |Vgb| 4.6000 V, |Vgs| 0.5000 V, drive 1.2000 V at time 2e-06; gate g1 4.1000 V, bulk b1 -0.5000 V"
    "vgb: XM3 (sg13_hv_pmos) |Vgb| 3.5000 V, |Vgs| 1.3000 V, drive 2.6000 V at time 2e-06; gate g3 0.3000 V, bulk b3 3.8000 V"
    "vgb: XM2 (sg13_hv_pmos) |Vgb| 3.2000 V, |Vgs| 0.7000 V, drive -0.7000 V at time 3e-06; gate g2 4.0000 V, bulk b2 0.8000 V"
}

test "gate-bulk known answer, binary raw" {
    set path [folder gate_bulk_binary]
    write_raw [file join $path vmax.raw] $gate_bulk_names $gate_bulk_rows
    set result [vmax [list -dir $path -netlist $gate_bulk_deck]]
    expect_figure $result 2.8000 $gate_bulk_vmax
    expect_vgb $result 4.6000 $gate_bulk_vgb
}

test "gate-bulk known answer, ascii raw" {
    set path [folder gate_bulk_ascii]
    write_raw [file join $path vmax.raw] $gate_bulk_names $gate_bulk_rows ascii
    set result [vmax [list -dir $path -netlist $gate_bulk_deck]]
    expect_figure $result 2.8000 $gate_bulk_vmax
    expect_vgb $result 4.6000 $gate_bulk_vgb
}

# The same points split over two plots: XM1's and XM3's peaks in plot 1, XM2's
# in plot 2. Plot 2 repeats XM1's and XM3's peaks at 4 us; the first plot is named.
test "gate-bulk peaks found in every plot" {
    set path [folder gate_bulk_plots]
    set raw [file join $path vmax.raw]
    write_raw $raw $gate_bulk_names [lrange $gate_bulk_rows 0 2]
    write_raw $raw $gate_bulk_names [list {*}[lreplace $gate_bulk_rows 1 2] \
        [lreplace [lindex $gate_bulk_rows 2] 0 0 4e-6]]
    set result [vmax [list -dir $path -netlist $gate_bulk_deck]]
    expect_figure $result 2.8000 "$gate_bulk_vmax in plot 1 of 2"
    expect_vgb $result 4.6000 [list \
        "[string map {{2e-06;} {2e-06 in plot 1 of 2;}} [lindex $gate_bulk_vgb 0]]" \
        "[string map {{2e-06;} {2e-06 in plot 1 of 2;}} [lindex $gate_bulk_vgb 1]]" \
        "vgb: XM2 (sg13_hv_pmos) |Vgb| 3.2000 V, |Vgs| 0.7000 V, drive -0.7000 V at time 3e-06 in plot 2 of 2; gate g2 4.0000 V, bulk b2 0.8000 V"]
}

# XM2's peak first, at 0, then last, at 2 us; the other points differ in |Vgs|.
#   point  d2  g2  s2  b2:  |Vgb|  |Vgs|  drive
#   peak   3.0 4.0 3.3 0.8:  3.2    0.7   -0.7
#   other  0.5 2.0 0.2 0.0:  2.0    1.8    1.8
foreach {order rows at} {
    first {{0 0.0 0.0 0.0 0.0 3.0 4.0 3.3 0.8 0.0 0.0 0.0 0.0}
           {1e-6 0.0 0.0 0.0 0.0 0.5 2.0 0.2 0.0 0.0 0.0 0.0 0.0}
           {2e-6 0.0 0.0 0.0 0.0 0.5 2.0 0.2 0.0 0.0 0.0 0.0 0.0}} 0
    last  {{0 0.0 0.0 0.0 0.0 0.5 2.0 0.2 0.0 0.0 0.0 0.0 0.0}
           {1e-6 0.0 0.0 0.0 0.0 0.5 2.0 0.2 0.0 0.0 0.0 0.0 0.0}
           {2e-6 0.0 0.0 0.0 0.0 3.0 4.0 3.3 0.8 0.0 0.0 0.0 0.0}} 2e-06
} {
    test "gate-bulk peak at the $order point" {
        set path [folder gate_bulk_$order]
        write_raw [file join $path vmax.raw] $gate_bulk_names $rows
        expect_vgb [vmax [list -dir $path -netlist $gate_bulk_deck]] 3.2000 [list \
            "vgb: XM2 (sg13_hv_pmos) |Vgb| 3.2000 V, |Vgs| 0.7000 V, drive -0.7000 V at time $at; gate g2 4.0000 V, bulk b2 0.8000 V" \
            "vgb: XM1 (sg13_hv_nmos) |Vgb| 0.0000 V, |Vgs| 0.0000 V, drive 0.0000 V at time 0; gate g1 0.0000 V, bulk b1 0.0000 V" \
            "vgb: XM3 (sg13_hv_pmos) |Vgb| 0.0000 V, |Vgs| 0.0000 V, drive 0.0000 V at time 0; gate g3 0.0000 V, bulk b3 0.0000 V"]
    }
}

# Devices of row.sp have s = b = 0, so |Vgb| = |Vgs| = g and the drive is g
# less the lower of d and 0. Gates 2.5, 1.5, 1.0 V with drains at 0.3 V, then
# the reverse.
foreach {order gates expected} {
    first {2.5 1.5 1.0} {XM1 2.5 nmos XM2 1.5 nmos XM3 1.0 pmos}
    last  {1.0 1.5 2.5} {XM3 2.5 pmos XM2 1.5 nmos XM1 1.0 nmos}
} {
    test "largest |Vgb| $order in the netlist" {
        set path [folder vgb_device_$order]
        lassign $gates g1 g2 g3
        write_raw [file join $path vmax.raw] $row_names [list \
            {0     0.0 0.0 0.0 0.0 0.0 0.0} \
            [list 1e-6 0.3 $g1 0.3 $g2 0.3 $g3] \
            {2e-6  0.1 0.1 0.1 0.1 0.1 0.1}]
        set lines {}
        foreach {name gate type} $expected {
            set number [string index $name end]
            set drive [expr {$type eq "nmos" ? $gate : 0.3 - $gate}]
            lappend lines [format "vgb: %s (sg13_hv_%s) |Vgb| %.4f V, |Vgs| %.4f V, drive %.4f V at time 1e-06; gate g%s %.4f V, bulk 0 0.0000 V" \
                $name $type $gate $gate $drive $number $gate]
        }
        expect_vgb [vmax [list -dir $path -netlist $row_deck]] 2.5000 $lines
    }
}

# Equal gates on XM1 and XM3: the netlist's order stands.
test "|Vgb| ties keep the netlist's order" {
    set path [folder vgb_ties]
    write_raw [file join $path vmax.raw] $row_names {
        {0     0.0 0.0 0.0 0.0 0.0 0.0}
        {1e-6  0.0 2.5 0.0 1.5 0.0 2.5}
    }
    expect_vgb [vmax [list -dir $path -netlist $row_deck]] 2.5000 {
        "vgb: XM1 (sg13_hv_nmos) |Vgb| 2.5000 V, |Vgs| 2.5000 V, drive 2.5000 V at time 1e-06; gate g1 2.5000 V, bulk 0 0.0000 V"
        "vgb: XM3 (sg13_hv_pmos) |Vgb| 2.5000 V, |Vgs| 2.5000 V, drive -2.5000 V at time 1e-06; gate g3 2.5000 V, bulk 0 0.0000 V"
        "vgb: XM2 (sg13_hv_nmos) |Vgb| 1.5000 V, |Vgs| 1.5000 V, drive 1.5000 V at time 1e-06; gate g2 1.5000 V, bulk 0 0.0000 V"
    }
}

test "the raw file is removed after the figures with -remove 1" {
    set path [folder remove_after]
    set raw [file join $path vmax.raw]
    write_raw $raw $two_level_names $two_level_rows
    set result [vmax [list -dir $path -netlist $two_level_deck -remove 1]]
    expect_figure $result 4.1000 $two_level_line
    expect_vgb $result 3.7000 $two_level_vgb
    if {[file exists $raw]} {
        error "the raw file is still there"
    }
}

test "the raw file is kept by default" {
    set path [folder keep_default]
    set raw [file join $path vmax.raw]
    write_raw $raw $two_level_names $two_level_rows
    expect_figure [vmax [list -dir $path -netlist $two_level_deck]] 4.1000 $two_level_line
    if {![file exists $raw]} {
        error "the raw file was removed"
    }
}

test "the raw file is kept when the run fails, even with -remove 1" {
    set path [folder remove_on_failure]
    set raw [file join $path vmax.raw]
    write_raw $raw {time v(xdut.nowhere)} {{0 0.0} {1e-6 1.0}}
    expect_failure [vmax [list -dir $path -netlist $two_level_deck -remove 1]] "is not in"
    if {![file exists $raw]} {
        error "the raw file was removed"
    }
}

test "a -remove value other than 0 or 1 fails" {
    set path [folder remove_garbled]
    write_raw [file join $path vmax.raw] $two_level_names $two_level_rows
    expect_failure [vmax [list -dir $path -netlist $two_level_deck -remove yes]] "takes 0 or 1"
}

test "missing raw file fails" {
    set path [folder no_raw]
    expect_failure [vmax [list -dir $path -netlist $two_level_deck]] "no raw file"
}

test "empty raw file fails" {
    set path [folder empty_raw]
    close [open [file join $path vmax.raw] w]
    expect_failure [vmax [list -dir $path -netlist $two_level_deck]] "empty"
}

test "missing netlist fails" {
    set path [folder no_netlist]
    write_raw [file join $path vmax.raw] $two_level_names $two_level_rows
    expect_failure [vmax [list -dir $path]] "no netlist"
}

test "garbled header fails" {
    set path [folder garbled]
    set raw [file join $path vmax.raw]
    write_raw $raw $two_level_names $two_level_rows binary four
    expect_failure [vmax [list -dir $path -netlist $two_level_deck]] "No. Points"
}

test "truncated data fails" {
    set path [folder truncated]
    set raw [file join $path vmax.raw]
    write_raw $raw $two_level_names $two_level_rows
    set size [file size $raw]
    set channel [open $raw r+]
    chan truncate $channel [expr {$size - 8}]
    close $channel
    expect_failure [vmax [list -dir $path -netlist $two_level_deck]] "truncated"
}

test "plot with no points fails" {
    set path [folder no_points]
    set raw [file join $path vmax.raw]
    write_raw $raw $gate_bulk_names $gate_bulk_rows
    write_raw $raw $gate_bulk_names {}
    expect_failure [vmax [list -dir $path -netlist $gate_bulk_deck]] "plot 2: the plot holds no points"
}

test "more data than the header fails" {
    set path [folder surplus]
    write_raw [file join $path vmax.raw] $two_level_names $two_level_rows binary 3
    expect_failure [vmax [list -dir $path -netlist $two_level_deck]] "more data"
}

test "ascii raw with a value missing fails" {
    set path [folder ascii_short]
    write_raw [file join $path vmax.raw] $two_level_names $two_level_rows ascii 5
    expect_failure [vmax [list -dir $path -netlist $two_level_deck]] "words"
}

test "device node absent from the raw file fails" {
    set path [folder absent_node]
    write_raw [file join $path vmax.raw] {time v(vpin) i(vpin) v(vctl) v(xdut.xs1.mid)} \
        [lmap row $two_level_rows {lreplace $row 4 4}]
    expect_failure [vmax [list -dir $path -netlist $two_level_deck]] "xdut.nwell"
}

test "bulk node absent from the raw file fails" {
    set path [folder absent_bulk]
    write_raw [file join $path vmax.raw] [lreplace $gate_bulk_names 8 8] \
        [lmap row $gate_bulk_rows {lreplace $row 8 8}]
    expect_failure [vmax [list -dir $path -netlist $gate_bulk_deck]] "node b2 (terminal b of XM2)"
}

test "ascii raw with a garbled value fails" {
    set path [folder ascii_garbled]
    set raw [file join $path vmax.raw]
    write_raw $raw $gate_bulk_names $gate_bulk_rows ascii
    set channel [open $raw r]
    set text [read $channel]
    close $channel
    set channel [open $raw w]
    puts -nonewline $channel [regsub {4\.10*e\+00} $text {4.1e+0O}]
    close $channel
    expect_failure [vmax [list -dir $path -netlist $gate_bulk_deck]] "not a real value"
}

test "netlist with no device fails" {
    set path [folder no_device]
    write_raw [file join $path vmax.raw] {time v(vpin) v(tap)} {{0 0 0} {1e-6 3.3 1.1}}
    expect_failure [vmax [list -dir $path -netlist [file join $cases no_device.sp]]] "no sg13_hv"
}

test "include that cannot be found fails" {
    set path [folder missing_include]
    write_raw [file join $path vmax.raw] $two_level_names $two_level_rows
    expect_failure [vmax [list -dir $path -netlist [file join $cases missing_include.sp]]] "no_such_cells.spice"
}

test "unknown subcircuit fails" {
    set path [folder unknown_cell]
    write_raw [file join $path vmax.raw] $two_level_names $two_level_rows
    expect_failure [vmax [list -dir $path -netlist [file join $cases unknown_cell.sp]]] "amplifier"
}

test "low-voltage device fails" {
    set path [folder low_voltage]
    write_raw [file join $path vmax.raw] {time v(d1) v(g1) v(d2) v(g2)} {{0 0 0 0 0} {1e-6 1 1 1 1}}
    expect_failure [vmax [list -dir $path -netlist [file join $cases low_voltage_device.sp]]] "sg13_lv_nmos"
}

# Remove the scratch folder and report.
file delete -force $scratch
report test_vmax
