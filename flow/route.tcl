# ----------------------------------------------------------------------------
# route.tcl    placement and routing of nelo blocks
# ----------------------------------------------------------------------------

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# ---------------------------------------------------------------- inputs ---

set pdk_root     [env_or PDK_ROOT   /opt/pdk]
set build        [env_or BUILD      build]
set design       [env_or DESIGN     nelo_central]
set netlist      [env_or NETLIST    flow/central.v]
set out          [env_or BLOCK_DIR  $build/block]
set stem         [env_or BLOCK_NAME central]
set cells        [env_or CELLS      {nelo_inv_1 nelo_inv_lc_1 nelo_tap}]
set rows         [env_or ROWS       2]
set row_sites    [env_or ROW_SITES  150]
set margin_sites 10
set margin_rows  1

# Synthesised blocks only. Left empty, as for the central block, no Liberty
# is read, no cell is fixed beforehand and the rows are packed with taps.
set liberty      [env_or LIBERTY    {}]
set keep         [env_or KEEP       {}]
set fixed        [env_or FIXED      {}]
set fillers      [env_or FILLERS    {}]

source $out/template.tcl
set site         $template(site.name)
set site_width   $template(site.width)
set row_height   $template(site.height)
set m1_pitch     $template(site.track_pitch)
set m2_pitch     $template(pins.m2_pitch)
set m2_offset    $template(pins.m2_offset)
set rail_layer   $template(rails.layer)
set rail_width   $template(rails.width)
set tap          $template(tap.cell)
set tap_pitch    $template(tap.pitch)

set strap_layer  Metal4
set strap_width  0.84
set strap_pitch  24.0
set strap_offset 6.0

set_thread_count 2

# ------------------------------------------------------------- libraries ---

read_lef $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $build/lef/nelo_site.lef
foreach cell $cells {
    read_lef $build/lef/$cell.lef
}
if {$liberty ne ""} {
    read_liberty $liberty
}
read_verilog $netlist
link_design $design

# ------------------------------------------------------------- floorplan ---

# The core corner lies on whole sites and whole Metal1 tracks, so the track
# offsets below hold for the die and the core alike.
set core_x0 [expr {$margin_sites * $site_width}]
set core_y0 [expr {$margin_rows * $row_height}]
set core_x1 [expr {$core_x0 + $row_sites * $site_width}]
set core_y1 [expr {$core_y0 + $rows * $row_height}]
set die_x1  [expr {$core_x1 + $margin_sites * $site_width}]
set die_y1  [expr {$core_y1 + $margin_rows * $row_height}]

initialize_floorplan -site $site \
    -die_area  [list 0 0 $die_x1 $die_y1] \
    -core_area [list $core_x0 $core_y0 $core_x1 $core_y1]

# ---------------------------------------------------------------- tracks ---

# Vertical tracks lie on the pin columns and horizontal ones on the pin rows.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset $m2_offset -x_pitch $m2_pitch \
                       -y_offset 0          -y_pitch $m1_pitch
}

# ------------------------------------------------------------------ taps ---

tapcell -tapcell_master $tap -endcap_master $tap -distance $tap_pitch

# --------------------------------------------------------- fixed cells ---

if {$fixed ne ""} {
    source $fixed
}

# ------------------------------------------------------------ power grid ---

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins [list $strap_layer]
add_pdn_stripe  -grid core -layer $rail_layer -width $rail_width -followpins
add_pdn_stripe  -grid core -layer $strap_layer -width $strap_width \
                -pitch $strap_pitch -offset $strap_offset
add_pdn_connect -grid core -layers [list $rail_layer $strap_layer]
pdngen

# ------------------------------------------------------------- dont use ---

# The resizer swaps cells of one function to mend slews, so a LECTOR cell
# would turn into its plain twin unless its masters are barred and the
# instances placed by hand are left alone. global_connect skips instances
# that are dont_touch, so they are marked only after the power grid.
if {$liberty ne ""} {
    set barred {}
    foreach cell $cells {
        if {[regexp {_lci?_} $cell]} {
            lappend barred $cell
        }
    }
    if {$barred ne ""} {
        set_dont_use [get_lib_cells $barred]
    }
}
if {$keep ne ""} {
    set stream [open $keep]
    set kept   0
    foreach line [split [read $stream] "\n"] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        lassign $line name master
        set inst [[ord::get_db_block] findInst $name]
        if {$inst eq "NULL" || [[$inst getMaster] getName] ne $master} {
            error "kept instance $name ($master) is not in $netlist"
        }
        set_dont_touch [get_cells $name]
        incr kept
    }
    close $stream
    puts "dont_touch: $kept instances placed by hand"
}

# --------------------------------------------------------------- io pins ---

set_io_pin_constraint -direction INPUT  -region left:*
set_io_pin_constraint -direction OUTPUT -region right:*
place_pins -hor_layers Metal3 -ver_layers Metal2

# ------------------------------------------------------------- placement ---

global_placement -density 0.6

# ---------------------------------------------------------------- repair ---

# The resizer takes every buffer that is not dont_use, and nelo_buf_2 is the
# library's only one.
if {$liberty ne ""} {
    set_wire_rc -signal -layer Metal2
    set_wire_rc -clock  -layer Metal2
    estimate_parasitics -placement
    repair_design
}

detailed_placement

# ------------------------------------------------------------------ fill ---

# Any bare gap in a row breaks the wells. Blocks without fillers have their
# rows packed and filled with taps. Placement blockages kept logic out of
# sites that the fillers must close, and filler_placement leaves them bare,
# so they are removed first.
if {$fillers ne ""} {
    foreach blockage [[ord::get_db_block] getBlockages] {
        odb::dbBlockage_destroy $blockage
    }
    filler_placement $fillers
} else {
    source [file join [file dirname [info script]] pack.tcl]
    pack_rows [[ord::get_db] findMaster $tap]
}
global_connect
check_placement -verbose

# --------------------------------------------------------------- routing ---

set_routing_layers -signal Metal2-Metal4
global_route -verbose
detailed_route -output_drc $out/$stem.drc.rpt -verbose 1
if {[file exists $out/$stem.drc.rpt] && [file size $out/$stem.drc.rpt] > 0} {
    error "detailed routing left violations, see $out/$stem.drc.rpt"
}

# --------------------------------------------------------------- outputs ---

write_db  $out/$stem.odb
write_def $out/$stem.def
