# Runs one script in batch Magic and exits 1 on any Tcl error, which Magic
# itself would report and then exit 0 on.

set script $env(HONWICK_SCRIPT)
set argv $env(HONWICK_ARGS)
set argc [llength $argv]
if {[catch {uplevel #0 [list source $script]} message options]} {
    puts stderr "error in $script: $message"
    puts stderr [dict get $options -errorinfo]
    exit 1
}
quit -noprompt
