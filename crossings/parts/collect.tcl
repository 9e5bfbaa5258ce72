# ============================================================================
# collect.tcl    Line node capacitances from nodecap runs into one table
# ============================================================================

# Usage: tclsh crossings/parts/collect.tcl OUT.csv RUN_FOLDER...
# Each RUN_FOLDER is the --out folder of one nodecap run at one corner.

proc collect {folder} {
    set rows {}
    foreach log [glob -nocomplain [file join $folder spec nodecap * run.log]] {
        set corner [file tail [file dirname $log]]
        set handle [open $log]
        set count 0
        while {[gets $handle line] >= 0} {
            if {[regexp {^c_(\w+?)_(\d|off) = (\S+)$} $line -> node state value]} {
                lappend rows [format "%s,%s,%s,%.4f" $corner $state $node $value]
                incr count
            }
        }
        close $handle
        if {$count != 9 * 64} {
            error "$log holds $count capacitances, expected [expr {9 * 64}]"
        }
    }
    if {$rows eq ""} {
        error "$folder holds no nodecap run"
    }
    return $rows
}

set rows [list "corner,state,node,c_ff"]
foreach folder [lrange $argv 1 end] {
    lappend rows {*}[collect $folder]
}
set handle [open [lindex $argv 0] w]
puts $handle [join $rows \n]
close $handle
