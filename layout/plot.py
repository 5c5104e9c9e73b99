#!/usr/bin/env python3
"""plot.py GDS PNG: a picture of the banks under the coil (KLayout in batch, the kit's layer colours).

Run with KLayout's Python ($PYTHON_EXE) and PDK_ROOT set; `make layout-plot` writes docs/img/banks_layout.png."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"), True)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
