import argparse
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# drawn cells on the tank or clock path; hq_bias carries only DC and keeps capacitance only
RC_CELLS = ["hq_vco_core", "hq_varactor", "hq_capbank", "hq_rangebank", "hq_coupler", "hq_latch", "hq_buffer"]

# figures that may fall no more than this under their capacitance-only value
AMPLITUDES = ("tank_mv", "swing_mvpp")
LOSS_LIMIT = 0.10


@dataclass
class Case:
    name: str
    config: str
    bench: str
    corners: str
    at: list = field(default_factory=list)
    rows: list = None        # rows judged; None for every row that the run prints
    minutes: int = 30
    default: bool = True     # run when no case is named


CASES = [
    Case("top", "hunter_quad", "top", "tt,ss_cold", ["range=0,1"], minutes=75),
    Case("stress_floor", "hunter_quad", "stress", "ss_cold", ["range=0", "code=0", "vc=1.5"], minutes=30),
    Case("stress_peak", "hunter_quad", "stress", "ff_hot", ["range=1", "code=15", "vc=0.3"], minutes=30),
    Case("capbank", "hq_capbank", "capbank", "tt,ss_cold,ff_hot", minutes=15),
    Case("rangebank", "hq_rangebank", "rangebank", "tt,ss_cold,ff_hot", minutes=15),
    # the divider's other rows are set at the 0.3 V drive, so only the ratio rows are judged here
    Case("divider", "hunter_quad", "divider", "ss_cold,ff_hot", ["fin=2.1e9,2.5e9,2.9e9", "drive=0.225"],
         rows=["divider_margin", "divider_range"], minutes=30),
    # where the loss sits: make rc-split runs it with resistance on one cell at a time
    Case("stress_split", "hunter_quad", "stress", "ss_cold", ["range=0", "code=14", "vc=0.3"], minutes=30,
         default=False),
]


# CONFIGURATION

def with_resistance(text, cells, minutes):
    """The configuration with parasitics = "rc" on the named [[cell]] entries and a time bound on every bench."""
    blocks = re.split(r"(?m)^(?=\[)", text)
    found = set()
    out = []
    for block in blocks:
        header = block.split("\n", 1)[0].strip()
        if header == "[[cell]]":
            name = re.search(r'(?m)^name\s*=\s*"([^"]+)"', block)
            if name is None:
                raise ValueError("a [[cell]] entry has no name")
            if name.group(1) in cells:
                if re.search(r"(?m)^parasitics\s*=", block):
                    raise ValueError(f"{name.group(1)} already sets parasitics")
                # a merged netlist is capacitance only, so the resistance copy extracts the layout itself
                block = re.sub(r"(?m)^extracted\s*=.*\n", "", block)
                block = block.rstrip("\n") + '\nparasitics = "rc"\n\n'
                found.add(name.group(1))
        elif header == "[[bench]]":
            if re.search(r"(?m)^minutes\s*=", block):
                raise ValueError("a bench already sets minutes")
            block = block.rstrip("\n") + f"\nminutes = {minutes}\n\n"
        out.append(block)
    return "".join(out), found


def write_configs(root, folder, case, alone=None):
    """Capacitance-only and resistance copies of a case's configuration, with the same time bound."""
    source = root / "signoff" / f"{case.config}.toml"
    text = source.read_text()
    config = tomllib.loads(text)
    listed = set(config.get("library", {}).get("cells", []))
    entries = {entry["name"] for entry in config.get("cell", [])}
    cells = [cell for cell in RC_CELLS if cell in listed | entries and alone in (None, cell)]
    if not cells:
        raise ValueError(f"{source} lists none of {[alone] if alone else RC_CELLS}")
    # a leaf configuration lists its cell under [library] alone, so it gets an entry of its own
    text += "".join(f'\n[[cell]]\nname = "{cell}"\n' for cell in cells if cell not in entries)
    plain, _ = with_resistance(text, [], case.minutes)
    resistive, found = with_resistance(text, cells, case.minutes)
    if set(cells) != found:
        raise ValueError(f"no [[cell]] entry for {sorted(set(cells) - found)}")
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for kind, body in (("c", plain), ("rc", resistive)):
        paths[kind] = folder / f"{case.config}_{kind}.toml"
        paths[kind].write_text(body)
    return paths, cells


# RESULTS

RUN = re.compile(r"^(\S+) (.+?): (.*)$")
ROW = re.compile(r"^row (\S+), (\w[\w ]*?): (.*?) at (.+)$")


def read_output(text, bench):
    """Figures of every run and verdicts of every row from the output of signoff sim."""
    figures, rows = {}, []
    for line in text.splitlines():
        row = ROW.match(line)
        if row:
            rows.append((row.group(1), row.group(2), row.group(3), row.group(4).strip()))
            continue
        run = RUN.match(line)
        if run and run.group(1) == bench:
            values = {}
            for item in run.group(3).split(", "):
                name, equals, value = item.partition("=")
                if not equals:
                    raise ValueError(f"unparsed figure '{item}' in: {line}")
                try:
                    values[name.strip()] = float(value)
                except ValueError:
                    raise ValueError(f"figure {name} is not a number in: {line}") from None
            figures[run.group(2).strip()] = values
    if not figures:
        raise ValueError(f"no run of {bench} in the output")
    return figures, rows


def compare(case, plain_text, resistive_text):
    """Lines of the comparison and the list of failures."""
    plain, _ = read_output(plain_text, case.bench)
    resistive, rows = read_output(resistive_text, case.bench)
    lines, failures = [], []
    for where in sorted(set(plain) | set(resistive)):
        if where not in resistive:
            failures.append(f"{case.name} {where}: no run with resistance")
            continue
        if where not in plain:
            failures.append(f"{case.name} {where}: no capacitance-only run")
            continue
        for name in sorted(set(plain[where]) | set(resistive[where])):
            before, after = plain[where].get(name), resistive[where].get(name)
            if after is None:
                failures.append(f"{case.name} {where}: {name} not printed with resistance")
                continue
            shown = "-" if before is None else f"{before:.6g}"
            change = "" if not before else f" ({100 * (after - before) / abs(before):+.1f}%)"
            lines.append(f"{case.name:13s} {where:40s} {name:22s} {shown:>12s} {after:12.6g}{change}")
            if name in AMPLITUDES and before is not None and after < (1 - LOSS_LIMIT) * before:
                failures.append(f"{case.name} {where}: {name} {after:.6g} is more than "
                                f"{100 * LOSS_LIMIT:.0f}% under {before:.6g}")
    judged = [row for row in rows if case.rows is None or row[0] in case.rows]
    if case.rows is not None and not judged:
        failures.append(f"{case.name}: none of the rows {case.rows} was judged")
    for name, status, text, where in judged:
        if status != "met":
            failures.append(f"{case.name}: row {name} {status} with resistance: {text} at {where}")
    return lines, failures


def run_case(root, folder, case, jobs, alone=None):
    paths, cells = write_configs(root, folder, case, alone)
    outputs = {}
    for kind in ("c", "rc"):
        command = ["signoff", "sim", str(paths[kind]), case.bench, "--corner", case.corners, "--samples", "0",
                   "-j", str(jobs), "--out", str(folder / kind)]
        for item in case.at:
            command += ["--at", item]
        result = subprocess.run(command, cwd=root, capture_output=True, text=True)
        log = folder / f"{kind}.log"
        log.write_text(result.stdout + result.stderr)
        # exit 1 is a missed row, which compare() reports; anything else is a run that failed
        if result.returncode not in (0, 1) or (result.returncode == 1 and "\nrow " not in result.stdout):
            raise RuntimeError(f"{case.name}: signoff sim exited {result.returncode}, see {log}")
        outputs[kind] = result.stdout
    return cells, compare(case, outputs["c"], outputs["rc"])


def main(argv):
    parser = argparse.ArgumentParser(description="Benches with and without resistance extraction, side by side")
    parser.add_argument("--out", default="build/rc")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--alone", metavar="CELL", help="resistance on this cell only")
    parser.add_argument("cases", nargs="*", help="case names; every case when none is given")
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parent.parent
    chosen = [case for case in CASES if case.name in args.cases or (not args.cases and case.default)]
    unknown = set(args.cases) - {case.name for case in CASES}
    if unknown:
        parser.error(f"unknown cases {sorted(unknown)}")
    folder = root / args.out
    failures = []
    print(f"{'case':13s} {'where':40s} {'figure':22s} {'c only':>12s} {'with rc':>12s}")
    for case in chosen:
        try:
            place = folder / case.name / (args.alone or "")
            cells, (lines, missed) = run_case(root, place, case, args.jobs, args.alone)
        except (RuntimeError, ValueError) as error:
            failures.append(str(error))
            print(f"{case.name}: cannot run: {error}", flush=True)
            continue
        print("\n".join(lines), flush=True)
        print(f"{case.name}: resistance on {', '.join(cells)}", flush=True)
        failures += missed
    for failure in failures:
        print(f"FAIL {failure}")
    print(f"rc: {len(chosen)} cases, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
