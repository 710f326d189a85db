# ---------------------------------------------------------------------------
# coil_netlist.py   own extracted netlist of a drawn inductor2 coil
# ---------------------------------------------------------------------------

# $PYTHON_EXE layout/kit/coil_netlist.py build/gds/CELL.gds build/extracted_own/CELL.spice

import os
import pathlib
import re
import subprocess
import sys
import tempfile

DECK       = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
TOPMETAL2  = (134, 0)
PCELL_PINS = {"LA", "LB"}

# The deck's d is worked out from the drawn outline, so the outer diameter
# agrees with it to rounding. One turn more or less moves it by 2 (w + s).
OUTER_TOLERANCE = 0.05

DEVICE = re.compile(r"(\S+) (\S+) (\S+) (\S+) inductor w=([\d.]+)u s=([\d.]+)u d=([\d.]+)u nr_r=(\d+)")


class ExtractionError(Exception):
    pass


# ---------------------------------------------------------------------------
# The kit's deck: one inductor, its ports and sizes
# ---------------------------------------------------------------------------

def read_deck(text, cell):
    """(ports in the deck's order, {w, s, d in um, turns}) from the deck's netlist of cell."""
    ports, device, inside = None, None, False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].upper() == ".SUBCKT" and not inside and len(words) > 1 and words[1] == cell:
            inside, ports = True, [port_name(net) for net in words[2:]]
        elif words[0].upper() == ".ENDS" and inside:
            inside = False
        elif inside and device is None and (found := DEVICE.fullmatch(line)):
            device = {"nets": [port_name(net) for net in found.group(2, 3)],
                      "w": float(found[5]), "s": float(found[6]), "d": float(found[7]), "turns": int(found[8])}
        else:
            raise ExtractionError(f"line {number} of the deck's netlist is not one inductor of {cell}: {line}")
    if ports is None or device is None or inside:
        raise ExtractionError(f"the deck's netlist holds no whole .SUBCKT {cell} with one inductor")
    if len(ports) != 2 or sorted(ports) != sorted(device["nets"]):
        raise ExtractionError(f"the inductor of {cell} is on {' '.join(device['nets'])}, not on the ports {' '.join(ports)}")
    return ports, device


def port_name(net):
    """VDD from the deck's LA|VDD: the label that is not the PCell's own."""
    labels = [label for label in net.split("|") if label not in PCELL_PINS]
    if len(labels) != 1 or not re.fullmatch(r"[A-Za-z]\w*", labels[0]):
        raise ExtractionError(f"the deck's net {net} carries no single port label")
    return labels[0]


def run_deck(gds, cell, folder):
    done = subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), str(DECK), f"--layout={gds}", f"--topcell={cell}",
                           "--net_only", f"--run_dir={folder}"], capture_output=True, text=True)
    netlist = pathlib.Path(folder) / f"{cell}_extracted.cir"
    if done.returncode or not netlist.exists():
        raise ExtractionError(f"the kit's LVS deck failed on {gds} (exit {done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return netlist.read_text()


# ---------------------------------------------------------------------------
# Drawn TopMetal2: turns and outer diameter across flats
# ---------------------------------------------------------------------------

def read_metal(gds, cell):
    """(turns, outer diameter in um) from the TopMetal2 rings cut at mid height."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ExtractionError(f"{gds} has no cell {cell}")
    metal = db.Region(top.begin_shapes_rec(layout.layer(*TOPMETAL2))).merged()
    if metal.is_empty():
        raise ExtractionError(f"{gds} has no TopMetal2 in {cell}")

    # The leads leave at the bottom, so the rings' width fixes the centre
    # line from the top edge.
    box = metal.bbox()
    middle = box.top - box.width() // 2
    counts = []
    for left, right in ((box.left - 1, box.center().x), (box.center().x, box.right + 1)):
        counts.append((metal & db.Region(db.Box(left, middle - 5, right, middle + 5))).count())
    if counts[0] != counts[1] or counts[0] < 1:
        raise ExtractionError(f"the TopMetal2 of {cell} crosses its centre line {counts[0]} times on the left and {counts[1]} on the right")
    return counts[0], box.width() * layout.dbu


def check(device, turns, outer):
    """Stop on turns or an outer diameter that disagree with the deck's w, s and d."""
    if device["turns"] != turns:
        raise ExtractionError(f"the deck counts {device['turns']} turns and the TopMetal2 has {turns}")
    expected = device["d"] + 2 * turns * device["w"] + 2 * (turns - 1) * device["s"]
    if abs(outer - expected) > OUTER_TOLERANCE:
        raise ExtractionError(f"{turns} turns of w {device['w']:g} and s {device['s']:g} around d {device['d']:g} make {expected:.3f} um "
                              f"across, and the TopMetal2 is {outer:.3f} um across")


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def netlist(cell, ports, device, turns, source):
    return "\n".join([
        f"* {cell}, extracted by layout/kit/coil_netlist.py from {source}",
        "* w, s and d from the kit's LVS deck, turns from the drawn TopMetal2",
        f".subckt {cell} {' '.join(ports)}",
        f"X1 {' '.join(device['nets'])} inductor2 w={device['w']:g}u s={device['s']:g}u d={device['d']:g}u nr_r={turns}",
        f".ends {cell}",
        ""])


def main(gds, target):
    gds, target = pathlib.Path(gds), pathlib.Path(target)
    cell = gds.stem
    target.unlink(missing_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        ports, device = read_deck(run_deck(gds, cell, folder), cell)
    turns, outer = read_metal(gds, cell)
    check(device, turns, outer)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(netlist(cell, ports, device, turns, gds))
    print(f"wrote {target}: {turns} turns, {outer:.2f} um across")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: coil_netlist.py GDS NETLIST")
    try:
        main(*sys.argv[1:])
    except ExtractionError as error:
        sys.exit(f"coil_netlist.py: {error}")
