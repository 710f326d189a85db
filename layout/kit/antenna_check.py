# ---------------------------------------------------------------------------
# antenna_check.py   kit's antenna deck on drawn GDS files
# ---------------------------------------------------------------------------

import argparse
import collections
import os
import pathlib
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

ROOT     = pathlib.Path(__file__).resolve().parents[2]
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DECK     = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"

END_LINE = "Total DRC Run time"
TIMEOUT  = 600          # s for one GDS, where the whole IP takes 4 s

# a report without the first and last rules of the deck is cut short
FIRST_RULE = "Ant.a"
LAST_RULE  = "Ant.i"

CLEAN  = 0
FOUND  = 1
BROKEN = 2


class Broken(Exception):
    pass


def violations(report, cell):
    """Violation count by rule, read from the deck's report database."""
    try:
        root = ET.parse(report).getroot()
    except (OSError, ET.ParseError) as error:
        raise Broken(f"unreadable report {report}: {error}")

    if root.findtext("top-cell") != cell:
        raise Broken(f"report {report} is for {root.findtext('top-cell')!r}, not {cell}")
    rules = {category.findtext("name") for category in root.iter("category")}
    if not {FIRST_RULE, LAST_RULE} <= rules:
        raise Broken(f"report {report} lacks rule {FIRST_RULE} or {LAST_RULE}")
    items = root.find("items")
    if items is None:
        raise Broken(f"report {report} has no items section")

    counts = collections.Counter()
    for item in items.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise Broken(f"report {report}: item of unknown rule {rule!r}")
        counts[rule] += 1
    return counts


def check(gds, run_dir):
    """Run the deck on one GDS, one thread; return the violations by rule."""
    gds = gds.resolve()
    if not gds.is_file():
        raise Broken(f"no GDS {gds}")
    cell = gds.stem

    # a report left from an earlier run must never be read as this one's
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)

    # The deck starts KLayout through a shell, so a run that times out is
    # ended as a whole process group.
    command = [sys.executable, str(DECK), f"--path={gds}", f"--topcell={cell}",
               "--antenna_only", "--mp=1", "--density_thr=1", f"--run_dir={run_dir}"]
    run = subprocess.Popen(command, cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, start_new_session=True)
    try:
        log, _ = run.communicate(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(run.pid, signal.SIGKILL)
        run.communicate()
        raise Broken(f"no end after {TIMEOUT} s")
    (run_dir / "run.log").write_text(log)
    if END_LINE not in log:
        raise Broken(f"the deck did not finish (see {run_dir / 'run.log'})")

    counts = violations(run_dir / f"{cell}_{cell}_antenna.lyrdb", cell)

    # The deck exits 1 and names the rules when any item is found.
    listed = "Violated rules are" in log
    if run.returncode != int(bool(counts)) or listed != bool(counts):
        raise Broken(f"exit {run.returncode} and the log disagree with the report "
                     f"(see {run_dir / 'run.log'})")
    return counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+", type=pathlib.Path)
    parser.add_argument("--run-dir", type=pathlib.Path, default=ROOT / "build" / "antenna")
    args = parser.parse_args()

    if not DECK.is_file():
        print(f"antenna: no deck at {DECK}")
        return BROKEN

    status = CLEAN
    for gds in args.gds:
        start = time.monotonic()
        try:
            counts = check(gds, args.run_dir.resolve() / gds.stem)
        except Broken as error:
            print(f"{gds.name}: check failed, {error}")
            status = BROKEN
            continue
        rules = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items()))
        print(f"{gds.name:<20} {sum(counts.values()):4d} violations  {time.monotonic() - start:5.1f} s"
              + (f"  ({rules})" if rules else ""))
        if counts and status == CLEAN:
            status = FOUND
    return status


if __name__ == "__main__":
    sys.exit(main())
