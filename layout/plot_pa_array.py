#==============================================================================
# plot_pa_array.py    Picture of the drawn output array
#==============================================================================
"""Write doc/plots/pa_array.png from build/pa_array.gds: `$PYTHON_EXE layout/plot_pa_array.py`."""

import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/pa_array.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/pa_array.png"
LYP = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 1100, 380)
print(f"plot_pa_array: {PNG}")
