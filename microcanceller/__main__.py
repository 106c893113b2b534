"""python3 -m microcanceller cancel --corner tt: code search and cancellation table."""

import argparse
import sys
import time

from microcanceller import bench, ngspice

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
            print(f"{name} = {figures[name]:.2f}")
    print(f"{time.monotonic() - start:.0f} s; `signoff sim signoff/microcanceller.toml cancel --corner "
          f"{levels['corner']}` holds these figures to their rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
