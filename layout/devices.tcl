# ----------------------------------------------------------------------------
# devices.tcl   Kit device cells for the Gilbert core layout
# ----------------------------------------------------------------------------
# Reads one device a line (cell, generator, then key value pairs) from the
# list named in $env(DEVICE_LIST) and writes each cell to $env(DEVICE_DIR).

proc draw_device {cell generator overrides} {
    load $cell -silent
    box 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${generator}_defaults] $overrides]
    sky130::sky130_fd_pr__${generator}_draw $parameters
    gds write $::env(DEVICE_DIR)/$cell.gds
}

set handle [open $::env(DEVICE_LIST)]
foreach line [split [read $handle] "\n"] {
    if {[llength $line] < 2} continue
    draw_device [lindex $line 0] [lindex $line 1] [lrange $line 2 end]
}
close $handle
quit -noprompt
