# Layout picture for the documents
# Run as: klayout -zz -r layout/plot_layout.py -rd gds=build/layout/amp.gds -rd png=doc/amp_layout.png
import os
import sys

import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(gds):
    print(f"plot_layout: {gds} is missing")
    sys.exit(1)

# Draw every level with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 730)
print(f"plot_layout: wrote {png}")
