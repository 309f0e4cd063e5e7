import argparse
import os
import pathlib
import re
import subprocess
import sys

SCRIPT = pathlib.Path(__file__).resolve().with_name("antenna.tcl")
START = "Running antenna checks."
END = "antennacheck finished."
CELL = re.compile(r"^Cell: (\S+)$")
VIOLATION = re.compile(r"^Antenna violation detected at plane (.+)$")
RATIO = re.compile(r"^Effective antenna ratio (\S+) > limit (\S+)$")
FEEDBACK = re.compile(r"^antenna feedback: (\d+)$")


class AntennaError(Exception):
    pass


def parse(text):
    """Violations as (cell, plane, ratio, limit) and the feedback count, from Magic's log of tools/antenna.tcl."""
    lines = [line.strip() for line in text.splitlines()]
    for marker in (START, END):
        if lines.count(marker) != 1:
            raise AntennaError(f"{lines.count(marker)} lines of '{marker}', not 1")
    counts = [int(match.group(1)) for match in map(FEEDBACK.match, lines) if match]
    if len(counts) != 1:
        raise AntennaError(f"{len(counts)} feedback counts, not 1")

    violations = []
    cell = ""
    for line, following in zip(lines, lines[1:] + [""]):
        match = CELL.match(line)
        if match:
            cell = match.group(1)
        match = VIOLATION.match(line)
        if match:
            ratio = RATIO.match(following)
            if not ratio:
                raise AntennaError(f"no ratio after '{line}'")
            violations.append((cell, match.group(1), float(ratio.group(1)), float(ratio.group(2))))
            cell = ""
    return violations, counts[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Magic's antenna check on a drawn cell, failing on any violation")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("cell")
    parser.add_argument("--dir", type=pathlib.Path, default=pathlib.Path("build/antenna"))
    args = parser.parse_args(argv)

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("antenna: PDK_ROOT is not set, so Magic's sky130A setup can't be found")
    if not args.gds.is_file():
        raise SystemExit(f"antenna: {args.gds} is missing")
    args.dir.mkdir(parents=True, exist_ok=True)
    for old in args.dir.glob("*.ext"):
        old.unlink()
    log = args.dir / "antenna.log"
    env = dict(os.environ, ANTENNA_GDS=str(args.gds.resolve()), ANTENNA_CELL=args.cell)
    rc = f"{pdk}/sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(SCRIPT)], cwd=args.dir, env=env,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode:
        raise SystemExit(f"antenna: Magic exited with {run.returncode}, see {log}")
    try:
        violations, feedback = parse(run.stdout + run.stderr)
    except AntennaError as error:
        raise SystemExit(f"antenna: {log} can't be read: {error}")

    for cell, plane, ratio, limit in violations:
        print(f"antenna: {cell or args.cell}: ratio {ratio:g} over the limit {limit:g} at {plane}")
    print(f"antenna: {args.cell}: {len(violations)} violations, {feedback} feedback areas, log in {log}")
    return 1 if violations or feedback else 0


if __name__ == "__main__":
    sys.exit(main())
