# Kit helpers shared by the project's simulation scripts

# Write a .spiceinit into a folder that loads the kit's compact models (OSDI) in
# every ngspice run started there, single-threaded.
proc write_spiceinit {dir} {
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck"
    foreach o [lsort [glob -nocomplain $pdk/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] { puts $f "osdi $o" }
    close $f
}

# Read the "name = number" lines of a text into a dictionary.
proc figures {text} {
    set figs {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> k v]} { dict set figs $k $v }
    }
    return $figs
}
