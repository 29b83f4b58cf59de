# The macro's LEF abstract from build/gds/sakbb.gds, run by make views from the project's root

proc abstract {} {
    set root [pwd]
    set views [file join $root build views]

    # Magic writes its .ext files into the working folder (extract path left them in the root)
    file mkdir [file join $views magic]
    cd [file join $views magic]

    gds read [file join $root build gds sakbb.gds]
    load sakbb
    select top cell

    # Extracted first, so that the pins carry their antenna areas
    extract do local
    extract all

    # Only the five pin labels become ports. The leaves' probe labels (x2_a, x1_tail) sit in
    # the subcells, and Magic writes a LEF pin only for a port of the top cell.
    property LEFclass BLOCK
    foreach {name class use} {vdd inout power vss inout ground in input signal out output signal ena input signal} {
        select top cell
        findlabel $name
        port make
        port class $class
        port use $use
        if {[port $name index] == ""} {
            error "no label $name in the top cell"
        }
    }

    lef write [file join $views sakbb.lef] -hide
}

if {[catch abstract message]} {
    puts stderr "sakbb_lef.tcl: $message"
    exit 1
}
quit -noprompt
