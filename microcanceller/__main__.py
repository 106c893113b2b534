"""python3 -m microcanceller cancel --corner tt: code search and cancellation table."""

import argparse
import sys
import time
import tomllib

from microcanceller import bench, ngspice

CONFIGURATION = bench.ROOT / "signoff" / "microcanceller.toml"


def rows(figure, corner_name, path=CONFIGURATION):
    """Rows of the sign-off configuration (and the files it includes) that hold figure at the corner."""
    found, queue = [], [path]
    while queue:
        config = tomllib.loads(queue.pop().read_text())
        included = config.get("include", [])
        queue += [bench.ROOT / name for name in ([included] if isinstance(included, str) else included)]
        for row in config.get("spec", []):
            if row.get("figure") == figure and corner_name in row.get("corners", [corner_name]):
                found.append(row)
    return found


def mark(value, found):
    """Words after a figure: each row that it misses, with its limit, or the rows it meets."""
    missed = []
    for row in found:
        unit = f" {row['unit']}" if "unit" in row else ""
        if "min" in row and value < row["min"]:
            missed.append(f"{row['name']}: at least {row['min']:g}{unit}")
        if "max" in row and value > row["max"]:
            missed.append(f"{row['name']}: at most {row['max']:g}{unit}")
    if missed:
        return "  MISSES " + "; ".join(missed)
    if found:
        return "  meets " + ", ".join(row["name"] for row in found)
    return "  (no row)"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m microcanceller")
    commands = parser.add_subparsers(dest="command", required=True)
    cancel = commands.add_parser("cancel", help="search the codes and print the cancellation by SI phase")
    cancel.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    options = parser.parse_args(arguments)

    levels = bench.corner(options.corner)
    where = bench.folder("cancel", options.corner)
    print(f"corner {levels['corner']}, vdd {levels['vdd']} V, vddh {levels['vddh']} V, {levels['temp']} C; "
          f"run files in {where}", flush=True)
    start = time.monotonic()
    try:
        lines, figures = bench.cancel_report(bench.cancel(options.corner))
    except Exception as exc:  # a failed search is a failed command
        print(f"error: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for name in ("cancellation_db", "full_scale_cancellation_db", "full_scale_r_dbm", "full_scale_c_dbm"):
        if name in figures:
            print(f"{name} = {figures[name]:.2f}{mark(figures[name], rows(f'cancel.{name}', levels['corner']))}")
    print(f"{time.monotonic() - start:.0f} s; the sign-off judges these rows on mismatch samples too")
    return 0


if __name__ == "__main__":
    sys.exit(main())
