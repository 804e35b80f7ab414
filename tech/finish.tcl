# Magic half of the finishing pass: reads the finished GDS of one cell and
# writes its .mag and LEF with the catalogue's port order and LEF properties.
# Run by wirecode/layout_views.py with WC_CELL, WC_GDS, WC_DIR, WC_PORTS, WC_SITE, WC_CLASS
# and WC_BBOX (lambda) in the environment.

set cell $env(WC_CELL)

gds maskhints yes
gds flatten true
gds read $env(WC_GDS)
load $cell
cd $env(WC_DIR)
select top cell
box 0 0 0 0

# PORTS
set index 1
foreach {name class use} $env(WC_PORTS) {
    if {[catch {port $name index $index} message]} {
        puts stderr "finish.tcl: $cell has no port $name ($message)"
        exit 1
    }
    port $name class $class
    port $name use $use
    incr index
}
set ports {}
set p [port first]
while {$p >= 0} {
    lappend ports [port $p name]
    set p [port $p next]
}
if {[llength $ports] != [expr {[llength $env(WC_PORTS)] / 3}]} {
    puts stderr "finish.tcl: $cell has ports {$ports}, expected [expr {[llength $env(WC_PORTS)] / 3}]"
    exit 1
}

# LEF PROPERTIES
# The property is given in lambda (10 nm) and kept in Magic's internal units.
property FIXED_BBOX $env(WC_BBOX)
property LEFclass $env(WC_CLASS)
property LEFsite $env(WC_SITE)
property LEFsymmetry "X Y"

save $cell
lef write $cell

# the cell as signoff judges it, for the block's stream-out
gds write $cell.magic.gds
quit -noprompt
