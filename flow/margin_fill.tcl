# ----------------------------------------------------------------------------
# margin_fill.tcl  metal fill between the core and the die edge
# ----------------------------------------------------------------------------

# Run before the flow's own fill (PRE_DENSITY_FILL_TCL), which covers the
# core only. The 20 um band around the core holds the power ring and the
# pins, and left empty it keeps Metal1 to Metal5 under the deck's global
# density.
#
# The band is filled as four strips that stop 3 um short of the core and of
# each other. The core pass does not see shapes placed here, and 3 um is the
# widest fill space in flow/fill.json (TopMetal1 and TopMetal2), so no two
# fill shapes end up closer than their own layer's spacing.
set fill_gap 3.0

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set die   [$block getDieArea]
set core  [$block getCoreArea]

foreach side {xMin yMin xMax yMax} {
    set die_$side  [expr {[$die $side] / double($dbu)}]
    set core_$side [expr {[$core $side] / double($dbu)}]
}

# below, above, left and right of the core
set strips [list \
    [list $die_xMin $die_yMin $die_xMax [expr {$core_yMin - $fill_gap}]] \
    [list $die_xMin [expr {$core_yMax + $fill_gap}] $die_xMax $die_yMax] \
    [list $die_xMin $core_yMin [expr {$core_xMin - $fill_gap}] $core_yMax] \
    [list [expr {$core_xMax + $fill_gap}] $core_yMin $die_xMax $core_yMax]]

foreach strip $strips {
    density_fill -rules $::env(FILL_CONFIG) -area $strip
}

puts "margin_fill: [llength [$block getFills]] fill shapes in the band around the core"
