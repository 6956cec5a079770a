# Magic views of fo16 cells: .mag and the LEF abstract
# Run from the project root with FO16_BUILD, FO16_SITE and FO16_CELLS set.

set build $::env(FO16_BUILD)
set site $::env(FO16_SITE)
file mkdir $build/mag $build/lef

source [file join [file dirname [info script]] ports.tcl]

foreach cell $::env(FO16_CELLS) {
    gds read $build/gds/$cell.gds
    load $cell

    # port order and direction from the schematic's CDL
    set netlist $build/cdl/$cell.cdl
    readspice $netlist
    foreach name [subckt_ports $netlist $cell] {
        if {[port $name index -quiet] eq ""} {
            puts stderr "error: $cell: the layout has no label for the port $name"
            exit 1
        }
        if {[port $name class] eq "default"} {
            puts stderr "error: $cell: $netlist gives no direction for $name"
            exit 1
        }
        switch -- $name {
            VPWR - VPB {port $name use power}
            VGND - VNB {port $name use ground}
            default {port $name use signal}
        }
    }

    # Taps, fillers and diodes are placed by the tools as such.
    switch -glob -- $cell {
        *_tap_* {property LEFclass "CORE WELLTAP"}
        *_fill_* {property LEFclass "CORE SPACER"}
        *_esddiode_* {property LEFclass "CORE ANTENNACELL"}
        default {property LEFclass CORE}
    }
    property LEFsite $site
    property LEFsymmetry "X Y"
    lef write $build/lef/$cell.lef -toplayer

    # Saving by a path would rename the cell, so save from its folder.
    set here [pwd]
    cd $build/mag
    save $cell
    cd $here
}
puts "views: done"
quit -noprompt
