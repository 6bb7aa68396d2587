"""Each configuration's benches at the crossings of the specification's ranges.

The crossings are extra corners, added to a copy of every configuration in
signoff/ and run with `signoff sim`, outside CI. The figures and the rows'
verdicts go into doc/crossings.rst, failures too.

The sign-off's netlists carry the resistance estimates at the high res
corner. A crossing at low res, or at none (typical), runs a copy whose
estimated netlists carry that corner's values (make estimated-corners).
"""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ROOT / "crossings" / "corners.toml"
WORK = ROOT / "build" / "crossings"
REPORT = ROOT / "doc" / "crossings.rst"

# One bench run may take this long before it counts as failed
RUN_SECONDS = 1800

# Where each res corner's estimated netlists lie, as the configurations name
# them: the sign-off's (high) in build/estimated, the others beside it
ESTIMATED_AT = {res: f'estimated = "build/estimated{suffix}/{{cell}}.spice"'
                for res, suffix in (("high", ""), ("low", "_low"), ("typical", "_typical"))}
ESTIMATED = ESTIMATED_AT["high"]

FIGURES = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+): (?P<figures>.*)$")
ROW = re.compile(r"^row (?P<name>\S+), (?P<verdict>[^:]*): (?P<value>.*?) at (?P<corner>\S+)")


class CrossingError(Exception):
    pass


def configurations():
    paths = sorted(path for path in (ROOT / "signoff").glob("*.toml")
                   if not path.name.endswith(".limits.toml"))
    if not paths:
        raise CrossingError("no configuration in signoff/")
    return paths


def corners():
    """Each crossing's name and its res corner: high, low, or typical where none is given."""
    with open(CORNERS, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    if not entries:
        raise CrossingError(f"{CORNERS}: no [[corner]]")
    result = []
    for entry in entries:
        res = entry.get("res", "typical")
        if res not in ESTIMATED_AT:
            raise CrossingError(f"{CORNERS}: corner {entry['name']}: res {res!r} is not one of "
                                f"{', '.join(ESTIMATED_AT)}")
        result.append((entry["name"], res))
    return result


def scratch_copies(path):
    """The configuration under its own name, with the crossings added: one copy
    for each res corner, whose estimated netlists carry that corner's values."""
    text = path.read_text()
    with open(path, "rb") as handle:
        # A bench that no corner bears on has nothing to show at a crossing
        benches = [bench["name"] for bench in tomllib.load(handle).get("bench", [])
                   if "no_corners" not in bench]
    copies = {}
    for res, line in ESTIMATED_AT.items():
        if res != "high" and ESTIMATED not in text:
            raise CrossingError(f"{path}: no line {ESTIMATED!r} to point at the {res} estimates")
        name = f"{path.stem}_crossings" + ("" if res == "high" else f"_{res}")
        body = text.replace(ESTIMATED, line)
        copy = WORK / f"{name}.toml"
        copy.write_text(f'name = "{name}"\n' + body + "\n" + CORNERS.read_text())
        copies[res] = copy
    return copies, benches


def run_bench(copy, bench, corner):
    command = ["signoff", "sim", str(copy.relative_to(ROOT)), bench, "--corner", corner]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=RUN_SECONDS)
        output = result.stdout + result.stderr
    except subprocess.TimeoutExpired:
        output = f"timed out after {RUN_SECONDS} s"
    figures, rows = None, []
    for line in output.splitlines():
        match = FIGURES.match(line)
        if match and match["bench"] == bench and match["corner"] == corner:
            figures = match["figures"]
        match = ROW.match(line)
        if match and match["corner"] == corner:
            rows.append((match["name"], match["verdict"], match["value"]))
    if figures is None:
        figures = "no figures: " + (output.strip().splitlines() or ["no output"])[-1]
    return " ".join(command), figures, rows


def run_all(workers):
    WORK.mkdir(parents=True, exist_ok=True)
    names = corners()
    jobs = []
    for path in configurations():
        copies, benches = scratch_copies(path)
        jobs += [(path.stem, copies, bench) for bench in benches]

    # Runs of one bench in one copy share a folder, so its corners go one after another
    def serial(job):
        config, copies, bench = job
        return config, bench, [(corner, *run_bench(copies[res], bench, corner))
                               for corner, res in names]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(serial, jobs))


def failed(verdict):
    return not (verdict.startswith("met") or verdict.startswith("measured"))


def report(results):
    lines = [
        ".. Generated by python3 -m veetra.crossings (make crossings); do not edit.",
        "",
        "Crossings",
        "=========",
        "",
        "Every bench of every configuration in signoff/ was run once at the corners of",
        "crossings/corners.toml, which cross the specification's ranges: slow and cold at",
        "1.98 V, fast and hot at 1.62 V, slow transistors with low R and C, fast transistors",
        "with high R and C, and vddd at 1.62 V against vdda at 1.98 V and the reverse.",
        "The drawn cells run on their extracted netlists with the gate, contact and route",
        "resistance estimates at the crossing's res corner: high R in the configuration's",
        "own copy, low R in the copies named _low, typical in those named _typical. Each",
        "line names the command that made it. A row marked FAIL misses its limit at that",
        "crossing.",
        "",
    ]
    misses = []
    for config, bench, runs in results:
        title = f"{config}: {bench}"
        lines += [title, "-" * len(title), ""]
        for corner, command, figures, rows in runs:
            lines += [f"``{command}``", "", f"    {figures}", ""]
            for name, verdict, value in rows:
                mark = "FAIL" if failed(verdict) else "ok"
                lines.append(f"    - row {name}: {value} ({mark})")
                if failed(verdict):
                    misses.append(f"{config} {name} at {corner}: {value}")
            if rows:
                lines.append("")
    lines += ["Misses", "------", ""]
    lines += [f"- {miss}" for miss in misses] or ["None."]
    REPORT.write_text("\n".join(lines) + "\n")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="veetra.crossings", description=__doc__)
    parser.add_argument("--workers", type=int, default=3, help="benches run at once")
    args = parser.parse_args(argv)
    try:
        misses = report(run_all(args.workers))
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as error:
        parser.exit(1, f"veetra.crossings: error: {error}\n")
    sys.stdout.write(f"{REPORT.relative_to(ROOT)}: {len(misses)} misses\n")
    for miss in misses:
        sys.stdout.write(f"  {miss}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
