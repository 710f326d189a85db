# ---------------------------------------------------------------------------
# coil_l1.py   layout of the L1 coil from cells/coils.spice
# ---------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit.coils

coil = kit.coils.geometry("l1")
kit.coils.draw("coil_l1", coil, hot="LD1", cold="VDD")
