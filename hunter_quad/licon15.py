"""licon.15 (npc 0.1 um around every licon on poly) on drawn cells, with flow/licon15.drc.

The deck that signoff runs does not hold this rule outside areaid:core. Each GDS is
checked with its subcells; a hit is printed as CELL/licon.15 with the cell that
holds it. Exit 1 on any hit, and on a run that cannot be read.

    python -m hunter_quad.licon15 build/layout/*.gds --out build/licon15
"""
import argparse
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

DECK = Path(__file__).resolve().parents[1] / "flow" / "licon15.drc"
CATEGORIES = ("licon.15", "licon.15_uncovered")
SHOWN = 3


def hits(report):
    """{category: [(cell, first point), ...]} from a KLayout report; every category must be there."""
    root = ET.parse(report).getroot()
    found = {name.text.strip("'") for name in root.iterfind("categories/category/name")}
    missing = [c for c in CATEGORIES if c not in found]
    if missing:
        raise ValueError(f"{report}: no category {', '.join(missing)}")
    out = {c: [] for c in CATEGORIES}
    for item in root.iterfind("items/item"):
        category = item.findtext("category", "").strip("'")
        if category not in out:
            raise ValueError(f"{report}: item of unknown category {category!r}")
        cell = item.findtext("cell", "").strip() or "?"
        value = item.findtext("values/value", "")
        point = re.search(r"\(([-0-9.e]+),([-0-9.e]+)", value)
        if point is None:
            raise ValueError(f"{report}: item with no shape: {value!r}")
        out[category].append((cell, (float(point.group(1)), float(point.group(2)))))
    return out


def check(gds, out):
    """Runs the deck on one GDS and returns its hits."""
    report = out / f"{gds.stem}.lyrdb"
    report.unlink(missing_ok=True)
    log = out / f"{gds.stem}.log"
    with open(log, "w") as stream:
        run = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds.resolve()}",
                              "-rd", f"report={report.resolve()}"], stdout=stream, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise RuntimeError(f"{gds}: klayout exited {run.returncode}, see {log}")
    if not report.exists():
        raise RuntimeError(f"{gds}: klayout wrote no report, see {log}")
    return hits(report)


def lines(name, found):
    """One line a category and cell, or one line of none found."""
    text = []
    for category, items in found.items():
        cells = {}
        for cell, point in items:
            cells.setdefault(cell, []).append(point)
        for cell, points in cells.items():
            where = ", ".join(f"({x:g}, {y:g})" for x, y in points[:SHOWN])
            more = f" and {len(points) - SHOWN} more" if len(points) > SHOWN else ""
            text.append(f"FAIL  {name}: {cell}/{category}: {len(points)} at {where}{more}")
    if not text:
        text.append(f"PASS  {name}: licon.15 none")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/licon15"))
    args = parser.parse_args(argv)
    if shutil.which("klayout") is None:
        print("FAIL  klayout is not on PATH")
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    status = 0
    for gds in args.gds:
        if not gds.is_file():
            print(f"FAIL  {gds}: no such layout")
            status = 1
            continue
        try:
            found = check(gds, args.out)
        except (RuntimeError, ValueError, ET.ParseError) as error:
            print(f"FAIL  {gds.stem}: {error}")
            status = 1
            continue
        for line in lines(gds.stem, found):
            print(line)
        status |= any(found.values())
    return status


if __name__ == "__main__":
    sys.exit(main())
