"""Count the antenna violations that Magic's antennacheck finds in a cell of a GDS."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

# Without debug, Magic 8.3 keeps its violations as feedback areas and prints none of
# them in batch, so the check runs with debug on and its report lines are counted.
SCRIPT = """\
gds read {{{gds}}}
if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{
    puts stderr "no cell {cell} in the GDS"
    exit 1
}}
load {cell}
select top cell
extract do local
extract all
antennacheck debug
antennacheck
quit -noprompt
"""

FINISHED = "antennacheck finished."
VIOLATION = "Antenna violation detected"


class AntennaError(RuntimeError):
    pass


def magic_command(script):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError("PDK_ROOT is not set, so Magic's sky130A rc file can't be found")
    rc = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise AntennaError(f"{rc} is missing")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script]


def violations(output):
    """The report of every violation in Magic's output, one block of lines each."""
    if FINISHED not in output:
        raise AntennaError(f"Magic's output lacks '{FINISHED}'")
    reports = []
    for line in output.splitlines():
        if line.startswith(VIOLATION):
            reports.append([line])
        elif reports and line.startswith(("Effective antenna ratio", "Gate rect", "Antenna rect")):
            reports[-1].append(line)
    return reports


def check(gds, cell, folder):
    """Run the check on cell in gds, with Magic's files in folder; the violations' reports."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise AntennaError(f"{gds} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "antenna.tcl"
    script.write_text(SCRIPT.format(gds=gds, cell=cell))
    try:
        result = subprocess.run(magic_command(script.name), cwd=folder, capture_output=True,
                                text=True, timeout=600)
    except FileNotFoundError:
        raise AntennaError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise AntennaError("Magic ran for over 600 s") from None
    output = result.stdout + result.stderr
    (folder / "antenna.log").write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-5:])
        raise AntennaError(f"Magic exited with {result.returncode} ({folder / 'antenna.log'}):\n{tail}")
    return violations(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sakbb.antenna")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the GDS file's name)")
    parser.add_argument("--work", help="folder for Magic's files (default: $SIGNOFF_DIR, else a temporary one)")
    args = parser.parse_args(argv)
    cell = args.cell or Path(args.gds).stem

    work = args.work or os.environ.get("SIGNOFF_DIR")
    try:
        if work:
            reports = check(args.gds, cell, work)
        else:
            with tempfile.TemporaryDirectory() as folder:
                reports = check(args.gds, cell, folder)
    except AntennaError as error:
        print(f"sakbb.antenna: {error}", file=sys.stderr)
        return 1

    # The reports go to stderr, so that the figure is the only line of the form name = value
    for report in reports:
        print("\n".join(report), file=sys.stderr)
    print(f"violations = {len(reports)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
