# ----------------------------------------------------------------------------
# write.tcl    Draws the CFOA and writes its GDS and well lists
# ----------------------------------------------------------------------------
# Run in Magic from build/gds/cfoa. Magic goes on after a Tcl error, so an
# error is printed with a prefix that the Makefile looks for.

if {[catch {source ../../../layout/cfoa/cfoa.tcl} message]} {
    puts stderr "cfoa.tcl: $message"
    quit -noprompt
}
gds write ../cfoa.gds

# Each well's NBulay node is named by Magic from the labels, so a ring that
# reaches no label gets a made-up name, which isolwells.py refuses.
set file [open ../cfoa_wells.txt w]
puts $file "# net  ring  width_um  length_um   isolated p-wells of cfoa, NBulay node, outer ring size"
foreach well $wells {
    lassign $well net width length centre_x centre_y
    box [expr {$centre_x - 0.05}] [expr {$centre_y - 0.05}] [expr {$centre_x + 0.05}] [expr {$centre_y + 0.05}]
    select clear
    select area dnwell
    puts $file [format "%-5s %-5s %8.3f %8.3f" $net [getnode] $width $length]
}
close $file

set file [open ../cfoa_nwells.txt w]
puts $file "# net  width_um  length_um   follower PMOS n-wells of cfoa"
foreach well $nwells {
    puts $file [format "%-5s %8.3f %8.3f" {*}$well]
}
close $file
quit -noprompt
