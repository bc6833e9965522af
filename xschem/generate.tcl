# Writes the schematic and symbol of every description in xschem/cells
#
#   tclsh xschem/generate.tcl OUTDIR

if {$argc != 1} {
    puts stderr "usage: tclsh xschem/generate.tcl OUTDIR"
    exit 2
}
set folder [file dirname [file normalize [info script]]]
set output [lindex $argv 0]
source $folder/draw.tcl

set descriptions [lsort [glob -nocomplain -directory $folder/cells *.tcl]]
if {![llength $descriptions]} {
    puts stderr "no cell descriptions in $folder/cells"
    exit 1
}

# Each file describes the one cell it is named after, which is what the
# make rules expect.
foreach file $descriptions {
    set expected [file rootname [file tail $file]]
    set before [nr::schematic::names]
    if {[catch {source $file} message]} {
        puts stderr "[file tail $file]: $message"
        exit 1
    }
    set added [lrange [nr::schematic::names] [llength $before] end]
    if {$added ne [list $expected]} {
        puts stderr "[file tail $file] must describe the cell $expected and no other, and describes [expr {[llength $added] ? [join $added {, }] : {none}}]"
        exit 1
    }
}

# every description is checked before any file is written
set rendered {}
foreach name [nr::schematic::names] {
    if {[catch {nr::schematic::render $name} files]} {
        puts stderr $files
        exit 1
    }
    dict set rendered $name $files
}
dict for {name files} $rendered {
    nr::schematic::save $output $files
}
puts "[dict size $rendered] cells written to $output"
