# Test harness shared by the tests/test_*.tcl files

set passed 0
set failed 0

# Run one test and report it on one line.
proc test {name body} {
    global passed failed
    if {[catch {uplevel 1 $body} message]} {
        puts "fail: $name: [string map {\n " | "} $message]"
        incr failed
    } else {
        puts "pass: $name"
        incr passed
    }
    flush stdout
}

# Report the file's count and exit non-zero on a failure.
proc report {file} {
    global passed failed
    puts "$file: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
