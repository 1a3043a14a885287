# The picture of the drawn first integrator for the docs: build/gds/int1.gds (ota1 left, int1_sc right, as int1
# joins them) rendered with the kit's layer colours to docs/int1_layout.png. Run by `make layout-png`:
# klayout -zz -r layout/png.py (after `make layout`).
import os

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
view = pya.LayoutView()
view.load_layout(os.path.join(HERE, "..", "build", "gds", "int1.gds"), True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(HERE, "..", "docs", "int1_layout.png"), 900, 560)
