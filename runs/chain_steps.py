"""Chain cases simulated at a finer largest step, against their committed delays.

Run from the repository root:

    .venv/bin/python runs/chain_steps.py tests/cases/chains/hd-4.toml tests/cases/chains/hdll-4.toml --steps 8000 --jobs 2

Each case runs as the playback runs it, with the largest step a given share of the period instead of P/2000,
and every path and stage delay is compared with the committed one.
"""
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def finer(path, steps):
    from accord import chain, playback

    chain.STEPS_PER_PERIOD = steps
    case = playback.read_case(path)
    plans = playback.stage_plans(case, playback.Reference(ROOT, case.corner, case.library))
    expected = max(playback.model_delay(plans, edge) for edge in playback.EDGES) * playback.PS
    result = chain.simulate(case.name, case.library, case.corner, case.stages,
                            playback.chain_period(plans) * playback.PS, expected)
    committed = playback.read_delays(case)
    return case.name, {key: (committed.values[key], value) for key, value in playback.result_values(result).items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cases", nargs="+")
    parser.add_argument("--steps", type=int, default=8000, help="time steps per period")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    with ProcessPoolExecutor(max_workers=arguments.jobs, mp_context=get_context("spawn")) as pool:
        results = list(pool.map(finer, arguments.cases, [arguments.steps] * len(arguments.cases)))
    print("chain,edge,figure,stage,committed_ps,finer_ps,difference_ps")
    for name, values in results:
        for (edge, figure, stage), (committed, value) in values.items():
            print(f"{name},{edge},{figure},{stage},{committed:.6g},{value:.6g},{value - committed:+.4f}")
    worst = max((abs(value - committed), name, key) for name, values in results
                for key, (committed, value) in values.items() if key[2] == "path")
    print(f"# largest path difference {worst[0]:.4f} ps ({worst[1]} {' '.join(worst[2])})", file=sys.stderr)


if __name__ == "__main__":
    main()
