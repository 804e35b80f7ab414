proc check_tap_reach {limit} {
    set block [ord::get_db_block]
    set scale [$block getDbUnitsPerMicron]
    set taps [dict create]
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getType] eq "CORE_WELLTAP"} {
            set box [$inst getBBox]
            dict lappend taps [$box yMin] [list [$box xMin] [$box xMax]]
        }
    }
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getType] ne "CORE"} {
            continue
        }
        set box [$inst getBBox]
        set reach ""
        if {[dict exists $taps [$box yMin]]} {
            foreach tap [dict get $taps [$box yMin]] {
                lassign $tap left right
                if {$right <= [$box xMin]} {
                    set far [expr {[$box xMax] - $right}]
                } else {
                    set far [expr {$left - [$box xMin]}]
                }
                if {$reach eq "" || $far < $reach} {
                    set reach $far
                }
            }
        }
        if {$reach eq "" || $reach > $limit * $scale} {
            error "[$inst getName] is more than $limit um from a tap in its row"
        }
    }
}

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set build [setting WC_BUILD build]
if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/sky130A]} {
    error "PDK_ROOT does not hold sky130A"
}
set kit $::env(PDK_ROOT)/sky130A
set top wc_pprow8
set out $build/block
set seed [setting WC_SEED 1]
set_thread_count [setting WC_THREADS 2]

# LIBRARY
read_lef $kit/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef tech/wc_site.lef
set names [setting WC_CELLS ""]
if {$names eq ""} {
    foreach folder [lsort [glob -type d $build/cells/*]] {
        lappend names [file tail $folder]
    }
}
foreach name $names {
    set lef $build/cells/$name/$name.lef
    if {![file exists $lef]} {
        error "$lef is missing; build the views of $name first"
    }
    read_lef $lef
}

read_verilog $out/$top.v
link_design $top

# FLOORPLAN
# The core starts a whole number of tracks from the die corner, so the
# cells' pins stay on the crossings of the tracks below.
set site_width 0.48
set row_height 3.33
set rows 4
set utilisation 0.5
set cell_sites 0
set widest 0
foreach inst [[ord::get_db_block] getInsts] {
    set width [expr {double([[$inst getMaster] getWidth]) / [[ord::get_db_block] getDbUnitsPerMicron] / $site_width}]
    set cell_sites [expr {$cell_sites + $width}]
    set widest [expr {max($widest, $width)}]
}
# the widest cell must fit between the end taps and a tap in the middle of its row
set sites [expr {max(24, int(ceil($widest)) + 12, int(ceil($cell_sites / $rows / $utilisation)))}]
set margin_x [expr {4 * $site_width}]
set margin_y $row_height
set core_x [expr {$sites * $site_width}]
set core_y [expr {$rows * $row_height}]
initialize_floorplan -site wc_site \
    -die_area [list 0 0 [expr {$core_x + 2 * $margin_x}] [expr {$core_y + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_x}] [expr {$margin_y + $core_y}]]

# TRACKS
foreach layer {li1 met1 met2} {
    make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
}
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

set_routing_layers -signal met1-met3

# PINS
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 1.0 -min_distance 1.0

# TAPS
# The tap doubles as the end cap. Tapcell keeps its own taps a full distance
# away from the row ends, so rows this short would otherwise get none. Taps
# alternate between rows, 18 um apart in each, so the gap of 16.6 um takes a
# 26-site cell and keeps every cell within 15 um of a tap.
tapcell -tapcell_master wc_tap_1 -endcap_master wc_tap_1 -distance 9 \
    -tap_prefix TAP_ -endcap_prefix TAP_

# POWER
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 0.96 -pitch 5.52 -offset 1.38 -extend_to_boundary
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# PLACEMENT
global_placement -density 0.6
detailed_placement
check_placement -verbose
check_tap_reach 15

# ROUTING
global_route -guide_file $out/$top.guide
detailed_route -output_drc $out/$top.drc.rpt -or_seed $seed -verbose 1
set violations [detailed_route_num_drvs]
if {$violations != 0} {
    error "detailed_route left $violations violations, listed in $out/$top.drc.rpt"
}

# FILL
filler_placement wc_fill_1
check_placement -verbose

# OUTPUT
write_db $out/$top.odb
write_def $out/$top.def
write_verilog $out/$top.final.v
write_abstract_lef $out/$top.lef
