# Bench wall-clock times

import argparse
import sys
from pathlib import Path

LOGS = ("run.log", "command.log")


class TimingError(ValueError):
    pass


def run_seconds(folder):
    """Wall-clock seconds of one run: from its command file to the last log that it wrote."""
    folder = Path(folder)
    starts = [folder / f"{log}.cmd" for log in LOGS if (folder / f"{log}.cmd").is_file()]
    if not starts:
        raise TimingError(f"{folder}: no command file")
    ends = [path for path in folder.iterdir() if path.suffix == ".log"]
    if not ends:
        raise TimingError(f"{folder}: no log")
    start = min(path.stat().st_mtime for path in starts)
    end = max(path.stat().st_mtime for path in ends)
    return max(end - start, 0.0)


def bench_times(spec_folder):
    """Total and longest run time of each bench, from a folder laid out as BENCH/RUN/."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise TimingError(f"{spec_folder} is missing")
    times = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if runs:
            times[bench.name] = (len(runs), sum(runs), max(runs))
    if not times:
        raise TimingError(f"{spec_folder} holds no bench runs")
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description="print each bench's wall-clock time")
    parser.add_argument("spec_folder", help="the spec folder of a signoff run, with BENCH/RUN/ below it")
    args = parser.parse_args(argv)
    try:
        times = bench_times(args.spec_folder)
    except TimingError as error:
        print(f"runtimes: error: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<16} {'runs':>5} {'total s':>9} {'longest s':>10}")
    for bench, (count, total, longest) in times.items():
        print(f"{bench:<16} {count:>5} {total:>9.1f} {longest:>10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
