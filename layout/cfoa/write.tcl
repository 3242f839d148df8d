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

set file [open ../cfoa_wells.txt w]
puts $file "# net  width_um  length_um   isolated p-wells of cfoa, outer ring size"
foreach well $wells {
    puts $file [format "%-5s %8.3f %8.3f" {*}$well]
}
close $file

set file [open ../cfoa_nwells.txt w]
puts $file "# net  width_um  length_um   follower PMOS n-wells of cfoa"
foreach well $nwells {
    puts $file [format "%-5s %8.3f %8.3f" {*}$well]
}
close $file
quit -noprompt
