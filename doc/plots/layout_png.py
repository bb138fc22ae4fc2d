"""Picture of the drawn slicer pair: doc/plots/slicer_pair_layout.png from build/layout/slicer_pair.gds."""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/slicer_pair.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/slicer_pair_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 740)
print(f"{png}: {gds}")
