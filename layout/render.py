import os

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)  # noqa: F821, set by -rd
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 420)  # noqa: F821
