# ---------------------------------------------------------------------------
# coil_ls.py   layout of the Ls coil from cells/coils.spice
# ---------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit.coils

coil = kit.coils.geometry("ls")
kit.coils.draw("coil_ls", coil, hot="RFIN", cold="VSS")
