# Drawn core plot

import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# layer, datatype, colour, stipple (KLayout's dither index)
layers = [
    (64, 20, 0x9090e0, 2),   # nwell
    (65, 20, 0x30a030, 0),   # diff
    (65, 44, 0x70d070, 0),   # tap
    (66, 20, 0xe03030, 0),   # poly
    (67, 20, 0xb070f0, 3),   # li
    (68, 20, 0x3070f0, 5),   # met1
    (69, 20, 0xf070b0, 9),   # met2
    (70, 20, 0x30b0b0, 13),  # met3
    (89, 44, 0xf0b030, 1),   # capm
    (71, 20, 0x707070, 1),   # met4
]

# Load, colour and fit
print(f"layout plot: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, colour, stipple in layers:
    props = lay.LayerProperties()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# Write a small image
view.save_image(png, 760, 560)
print(f"layout plot: wrote {png}")
