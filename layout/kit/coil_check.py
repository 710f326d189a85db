# ---------------------------------------------------------------------------
# coil_check.py   own coil netlists where signoff cannot take them
# ---------------------------------------------------------------------------

# python3 layout/kit/coil_check.py build/gds/CELL.gds NETLIST
#
# signoff counts no capacitance inside the inductor2 model, so it refuses
# the own netlists and runs no coil row on them. This stands in for both:
# the model's capacitance at the drawn sizes against half of Magic's, and
# the coil's bench deck on the own netlist against its rows' limits.

import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT      = pathlib.Path(__file__).resolve().parents[2]
MODEL     = ROOT / "cells" / "inductor2.spice"
MAGICRC   = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
SHARE     = 0.5         # least share of Magic's capacitance, as signoff asks of an own netlist
FREQUENCY = 10e6

SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE  = re.compile(r"(\d+\.?\d*(?:e[-+]?\d+)?)([munpfa]?)", re.I)

MAGIC_SCRIPT = """crashbackups stop
drc off
gds readonly true
gds read "{gds}"
load "{cell}"
select top cell
expand
extract do local
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract all
ext2spice -o magic.spice
quit -noprompt
"""

SHUNT_DECK = """coil shunt capacitance, both ends driven together
.include "{model}"
.include "{netlist}"
XDUT  drive drive  {cell}
VDRV  drive 0      dc 0 ac 1
.control
ac lin 1 {frequency} {frequency}
let c_shunt = -imag(i(vdrv)) / (2 * pi * {frequency})
echo "c_shunt = $&c_shunt"
.endc
.end
"""


class CapacitanceError(Exception):
    pass


# ---------------------------------------------------------------------------
# Magic's wiring capacitance
# ---------------------------------------------------------------------------

def magic_farads(text):
    """Sum of the capacitors of Magic's netlist; anything but capacitors stops it."""
    total = 0.0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        value = VALUE.fullmatch(words[3]) if words[0][0].upper() == "C" and len(words) == 4 else None
        if not value:
            raise CapacitanceError(f"line {number} of Magic's netlist is no capacitor: {line}")
        if words[1] != words[2]:
            total += float(value[1]) * SCALES[value[2].lower()]
    return total


def run_magic(gds, cell, folder):
    script = pathlib.Path(folder) / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=pathlib.Path(gds).resolve(), cell=cell))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                          cwd=folder, capture_output=True, text=True, timeout=300)
    result = pathlib.Path(folder) / "magic.spice"
    if done.returncode or not result.exists():
        raise CapacitanceError(f"Magic extracted nothing from {gds}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return magic_farads(result.read_text())


# ---------------------------------------------------------------------------
# The model's capacitance at the netlist's sizes
# ---------------------------------------------------------------------------

def model_farads(log):
    found = re.findall(r"^c_shunt = (\S+)$", log, re.M)
    if len(found) != 1 or re.search(r"^\s*error", log, re.I | re.M):
        raise CapacitanceError(f"ngspice gave no shunt capacitance:\n{log[-2000:]}")
    return float(found[0])


def run_ngspice(netlist, cell, folder):
    deck = pathlib.Path(folder) / "shunt.sp"
    deck.write_text(SHUNT_DECK.format(model=MODEL, netlist=pathlib.Path(netlist).resolve(), cell=cell, frequency=FREQUENCY))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    return model_farads(done.stdout + done.stderr)


def judge(model, magic):
    if magic <= 0:
        raise CapacitanceError("Magic found no capacitance")
    if model < SHARE * magic:
        raise CapacitanceError(f"the model holds {model * 1e15:.4g} fF, under half of the {magic * 1e15:.4g} fF that Magic finds")


# ---------------------------------------------------------------------------
# The coil's rows on the own netlist
# ---------------------------------------------------------------------------

ROW_LIMITS = (0.97, 1.03)
ROW_FIGURES = ("inductance_ratio", "resonance_ratio")


def run_rows(netlist, cell, folder):
    bench = (ROOT / "benches" / f"{cell}.sp").read_text().splitlines()
    deck = pathlib.Path(folder) / "rows.sp"
    deck.write_text("\n".join([bench[0], f'.include "{MODEL}"', f'.include "{ROOT / "cells" / "coils.spice"}"',
                               f'.include "{pathlib.Path(netlist).resolve()}"'] + bench[1:]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    if done.returncode or re.search(r"^\s*error", log, re.I | re.M):
        raise CapacitanceError(f"the {cell} bench failed on the own netlist:\n{log[-2000:]}")
    figures = {}
    for name in ROW_FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", log, re.M)
        if len(found) != 1:
            raise CapacitanceError(f"the {cell} bench printed no single {name}")
        figures[name] = float(found[0])
        if not ROW_LIMITS[0] <= figures[name] <= ROW_LIMITS[1]:
            raise CapacitanceError(f"{cell} {name} {figures[name]:.4f} is outside {ROW_LIMITS}")
    return figures


def main(gds, netlist):
    cell = pathlib.Path(gds).stem
    with tempfile.TemporaryDirectory() as folder:
        (pathlib.Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
        magic = run_magic(gds, cell, folder)
        model = run_ngspice(netlist, cell, folder)
        judge(model, magic)
        rows = run_rows(netlist, cell, folder)
    print(f"{cell}: the model holds {model * 1e15:.4g} fF to the substrate, Magic finds {magic * 1e15:.4g} fF; "
          + ", ".join(f"{name} {value:.4f}" for name, value in rows.items()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: coil_check.py GDS NETLIST")
    try:
        main(*sys.argv[1:])
    except CapacitanceError as error:
        sys.exit(f"coil_check.py: {error}")
