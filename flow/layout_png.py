import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULTS = os.path.join("results", "asap7", "reumon_logic", "reumon")
PIXELS = 800

# drawn M2 to M7 by their GDS numbers, each in a colour of its own, since M1 and the devices below it fill every row
# and the kit's own colours are too pale at this scale
SHOWN_LAYERS = {(20, 0): 0xd62728, (30, 0): 0x2ca02c, (40, 0): 0x1f77b4, (50, 0): 0xff7f0e, (60, 0): 0x9467bd,
                (70, 0): 0x17becf}


def main():
    parser = argparse.ArgumentParser(description="draws the routed layout of the flow's 6_final.gds")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "flow"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "flow_layout.png"))
    arguments = parser.parse_args()
    try:
        import klayout.lay as lay
    except ImportError:
        sys.exit("error: the klayout module is missing; run this with $PYTHON_EXE")
    platform = os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "asap7", "KLayout")
    gds = os.path.join(arguments.work, RESULTS, "6_final.gds")
    properties = os.path.join(platform, "asap7.lyp")
    for path in (gds, properties):
        if not os.path.isfile(path):
            sys.exit(f"error: {path} is missing; run make flow first, with FLOW_HOME set")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    shown = 0
    for layer in view.each_layer():
        colour = SHOWN_LAYERS.get((layer.source_layer, layer.source_datatype))
        visible = colour is not None
        layer.visible = visible
        if visible:
            layer.fill_color = layer.frame_color = colour
            layer.dither_pattern = 0
        shown += 1 if visible else 0
    if shown == 0:
        sys.exit(f"error: no metal layer of {properties} was found")
    view.zoom_fit()
    view.save_image(arguments.out, PIXELS, PIXELS)
    print(f"wrote {arguments.out} ({os.path.getsize(arguments.out)} bytes)")


if __name__ == "__main__":
    main()
