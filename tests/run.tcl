# Project script tests

# Find the test files.
set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
set passed 0
set failed 0
if {[llength $files] == 0} {
    puts "tests: no test_*.tcl in $here"
    exit 1
}

# Run each file in its own interpreter and count its pass and fail lines.
foreach file $files {
    set name [file tail $file]
    puts "$name"
    flush stdout
    set before [expr {$passed + $failed}]
    set failed_before $failed
    set pipe [open |[list [info nameofexecutable] $file 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts "  $line"
        flush stdout
        if {[string match "pass: *" $line]} {
            incr passed
        } elseif {[string match "fail: *" $line]} {
            incr failed
        }
    }

    # Count a crash or a silent file as a failure of its own.
    set crashed [catch {close $pipe} message]
    if {($crashed && $failed == $failed_before) || $passed + $failed == $before} {
        puts "  fail: $name: [expr {$crashed ? "exited with an error: [string map {\n { | }} $message]" : "ran no test"}]"
        incr failed
    }
}

# Report the total.
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
