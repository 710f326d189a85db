# ---------------------------------------------------------------------------
# coil_l2.py   layout of the L2 coil from cells/coils.spice
# ---------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit.coils

coil = kit.coils.geometry("l2")
kit.coils.draw("coil_l2", coil, hot="LD2", cold="VDD")
