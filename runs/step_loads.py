"""Step discharge of every arc and edge at two loads, split into the slope and the fixed part.

Run from the repository root:

    .venv/bin/python runs/step_loads.py --corner ss_n40C_1v44 --cells xor2_1 mux2i_1 buf_1 --jobs 2

The measured time at load C is C times the slope plus a fixed part, which holds the inner transition of a
two-stage arc, the cell's own output capacitance and half the input step. The slope is compared with the
integral of the 50 to 100 % window, and the fixed part is given as a share of the time at the bench's load.
"""
import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tests.spice_jobs import step_at_loads  # noqa: E402

LIBRARIES = ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")
SMALL_LOAD = 1e-12


def rows(result, small, large):
    for key, edges in result["integrals"].items():
        for edge, integral in edges.items():
            short = result["times"][repr(small)][key][edge]
            long = result["times"][repr(large)][key][edge]
            slope = (long - short) / (large - small)
            fixed = long - slope * large
            yield {"library": result["library"], "cell": result["cell"], "arc": key, "edge": edge,
                   "sense": result["senses"][key],
                   "small_error_pct": 100 * (short - small * integral) / (small * integral),
                   "large_error_pct": 100 * (long - large * integral) / (large * integral),
                   "slope_error_pct": 100 * (slope - integral) / integral,
                   "fixed_ps": fixed * 1e12, "fixed_share_pct": 100 * fixed / long}


def main():
    from accord import benches

    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--library", nargs="+", default=list(LIBRARIES))
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    loads = (SMALL_LOAD, benches.STEP_LOAD)

    # libngspice holds one circuit per process, so every cell gets a fresh one
    with ProcessPoolExecutor(max_workers=arguments.jobs, mp_context=get_context("spawn"),
                             max_tasks_per_child=1) as pool:
        jobs = [pool.submit(step_at_loads, library, arguments.corner, cell, loads)
                for library in arguments.library for cell in arguments.cells]
        results = [job.result() for job in jobs]

    small, large = (f"{load * 1e12:g} pF" for load in loads)
    print(f"| library | cell | arc | sense | edge | error at {small} % | error at {large} % | slope error % "
          f"| fixed part (ps) | fixed share at {large} % |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for result in results:
        for row in rows(result, *loads):
            print(f"| {row['library'].rsplit('_', 1)[-1]} | {row['cell']} | {row['arc']} | {row['sense']} "
                  f"| {row['edge']} | {row['small_error_pct']:.3f} | {row['large_error_pct']:.3f} "
                  f"| {row['slope_error_pct']:+.4f} | {row['fixed_ps']:.1f} | {row['fixed_share_pct']:.3f} |")
    print(json.dumps(results), file=sys.stderr)


if __name__ == "__main__":
    main()
