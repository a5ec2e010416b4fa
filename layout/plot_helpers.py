# Layout picture helpers

import klayout.lay as lay


def save_picture(source, style, png):
    """Draw source, a GDS file name or a db.Layout, with style's (layer, datatype), colour
    and dither entries on a white background, 720 pixels wide."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    if isinstance(source, str):
        view.load_layout(source, True)
    else:
        view.show_layout(source, False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, dither in style:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 5 if dither else 2
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    view.save_image(png, 720, max(240, round(720 * box.height() / box.width()) + 40))
