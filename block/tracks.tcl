# Ipvane routing tracks

source [file join $::env(IPVANE_BUILD) rows.tcl]

# Row cell tracks
#
# The offsets count from the die origin, so config.mk keeps the core corner
# on the site and track grid.
make_tracks Metal1 -x_offset $ipvane_metal2_x_offset -x_pitch $ipvane_metal2_x_pitch \
    -y_offset $ipvane_metal1_y_offset -y_pitch $ipvane_metal1_y_pitch
make_tracks Metal2 -x_offset $ipvane_metal2_x_offset -x_pitch $ipvane_metal2_x_pitch \
    -y_offset $ipvane_metal1_y_offset -y_pitch $ipvane_metal1_y_pitch

# Upper layers as the platform has them
set platform_tracks [open [file join $::env(PLATFORM_DIR) make_tracks.tcl] r]
foreach line [split [read $platform_tracks] "\n"] {
    if {[regexp {^\s*make_tracks\s+(\S+)} $line -> layer] && $layer ni {Metal1 Metal2}} {
        eval $line
    }
}
close $platform_tracks
