# Layout picture for the documentation

# Render every level of the cell with the kit's layer colours
view = RBA::LayoutView.new
view.load_layout($gds, true)
view.load_layer_props($lyp)
view.max_hier
view.zoom_fit
view.save_image($png, $width.to_i, $height.to_i)
