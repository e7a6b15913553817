# The routed jw_ctrl as a small PNG, drawn by openroad's own viewer offscreen from the flow's 6_final.odb
read_db $::env(RESULTS)/6_final.odb

# the viewer draws only once it is shown, so the steps run inside it
gui::show {
    gui::fit
    gui::set_display_controls "Nets/Power" visible false
    gui::set_display_controls "Nets/Ground" visible false
    gui::set_display_controls "Instances/Physical/Fill cell" visible false
    gui::set_display_controls "Misc/Scale bar" visible true
    save_image -width 480 $::env(IMAGE)
} false
