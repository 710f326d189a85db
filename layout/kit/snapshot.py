# ---------------------------------------------------------------------------
# snapshot.py   PNG picture of a built block layout
# ---------------------------------------------------------------------------

# klayout -zz -r layout/kit/snapshot.py -rd gds=GDS -rd png=PNG

import pathlib

import pya

WIDTH  = 640
HEIGHT = 480

view = pya.LayoutView()
view.load_layout(gds, "sg13g2", True)
view.max_hier()
view.zoom_fit()
pathlib.Path(png).parent.mkdir(parents=True, exist_ok=True)
view.save_image(png, WIDTH, HEIGHT)
print(f"wrote {png}")
