"""Compare the figures of two signoff sim records, corner by corner."""

import argparse
import sys
from pathlib import Path

from sakbb.datasheet import bench_figure, parse_sim_log


def read_record(path):
    """{bench: {(corner, qualifier): {name: Figure}}} of a record under runs/ or build/."""
    return parse_sim_log(Path(path).read_text(encoding="utf-8"), source=str(path))


def corners_of(figures):
    return list(dict.fromkeys(corner for places in figures.values() for corner, _ in places))


def compare(base, other, names, limit_pct):
    """Rows (figure, corner, base, other, move in %, within limit) for every corner of base."""
    corners = corners_of(base)
    rows = []
    for name in names:
        bench, _, figure = name.partition(".")
        for corner in corners:
            reference = bench_figure(base, bench, figure, [corner])[corner]
            value = bench_figure(other, bench, figure, [corner])[corner]
            if reference == 0.0:
                raise ValueError(f"{name} at {corner} is zero, so it has no relative move")
            move = 100.0 * (value - reference) / abs(reference)
            rows.append((name, corner, reference, value, move, abs(move) < limit_pct))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sakbb.compare")
    parser.add_argument("base")
    parser.add_argument("other")
    parser.add_argument("--figures", required=True, help="bench.name, with commas between them")
    parser.add_argument("--limit", type=float, required=True, help="largest move allowed, in %%")
    arguments = parser.parse_args(argv)
    try:
        base = read_record(arguments.base)
        other = read_record(arguments.other)
        rows = compare(base, other, arguments.figures.split(","), arguments.limit)
    except (OSError, ValueError) as error:
        print(f"sakbb.compare: error: {error}", file=sys.stderr)
        return 1

    print(f"{'figure':<28} {'corner':<10} {'base':>12} {'other':>12} {'move %':>8}")
    for name, corner, reference, value, move, within in rows:
        mark = "" if within else f"  over {arguments.limit:g}%"
        print(f"{name:<28} {corner:<10} {reference:>12.6g} {value:>12.6g} {move:>+8.2f}{mark}")
    over = [row for row in rows if not row[5]]
    print(f"{len(rows) - len(over)} within {arguments.limit:g}%, {len(over)} over")
    return 0


if __name__ == "__main__":
    sys.exit(main())
