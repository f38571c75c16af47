"""Pin capacitance of inv_1 and nand3_1 at the bench's slew and load and at a second point, in both windows.

Run from the repository root:

    .venv/bin/python runs/pin_loads.py --corner tt_025C_1v80 --jobs 2

Each arc and input edge is given at the bench's point and at the second one, until the run's end (the capacitance)
and within the input's ramp (the swing window), with the change from the bench's point in per cent.
"""
import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tests.spice_jobs import pincap_at_points  # noqa: E402

LIBRARIES = ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")
CELLS = ("inv_1", "nand3_1")
SECOND_SLEW = 500e-12
SECOND_LOAD = 2e-15


def rows(result):
    bench, second = result["points"]
    for key in bench["measured"]:
        for edge in ("rise", "fall"):
            row = {"library": result["library"], "cell": result["cell"], "arc": key, "edge": edge}
            for window in ("measured", "swing"):
                first, other = bench[window][key][edge], second[window][key][edge]
                row[window] = (first * 1e15, other * 1e15, 100 * (other - first) / first)
            yield row


def main():
    from accord import benches

    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--library", nargs="+", default=list(LIBRARIES))
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    points = ((benches.PINCAP_SLEW, benches.PINCAP_LOAD), (SECOND_SLEW, SECOND_LOAD))

    # libngspice holds one circuit per process, so every cell gets a fresh one
    with ProcessPoolExecutor(max_workers=arguments.jobs, mp_context=get_context("spawn"),
                             max_tasks_per_child=1) as pool:
        jobs = [pool.submit(pincap_at_points, library, arguments.corner, cell, points)
                for library in arguments.library for cell in arguments.cells]
        results = [job.result() for job in jobs]

    first, second = (f"{slew * 1e12:g} ps, {load * 1e15:g} fF" for slew, load in points)
    print(f"| library | cell | arc | input edge | capacitance at {first} (fF) | at {second} (fF) | change % "
          f"| swing window at {first} (fF) | at {second} (fF) | change % |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for result in results:
        for row in rows(result):
            whole, swing = row["measured"], row["swing"]
            print(f"| {row['library'].rsplit('_', 1)[-1]} | {row['cell']} | {row['arc']} | {row['edge']} "
                  f"| {whole[0]:.4f} | {whole[1]:.4f} | {whole[2]:+.2f} "
                  f"| {swing[0]:.4f} | {swing[1]:.4f} | {swing[2]:+.2f} |")
    print()
    print("| library | cell | seconds at " + " | seconds at ".join((first, second)) + " |")
    print("|---|---|---|---|")
    for result in results:
        print(f"| {result['library'].rsplit('_', 1)[-1]} | {result['cell']} | "
              + " | ".join(f"{point['seconds']:.2f}" for point in result["points"]) + " |")
    print(json.dumps(results), file=sys.stderr)


if __name__ == "__main__":
    main()
