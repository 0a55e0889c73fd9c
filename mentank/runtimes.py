# Bench CPU times

import argparse
import re
import sys
from pathlib import Path

LOGS = ("run.log", "command.log")
CPU_LINE = re.compile(r"run cpu: (\S+) s\b")


class TimingError(ValueError):
    pass


def wall_seconds(folder):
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


def cpu_seconds(folder):
    """CPU seconds that one run's logs report, summed over its simulations; None where none is printed."""
    folder = Path(folder)
    total, seen = 0.0, False
    for path in sorted(folder.glob("*.log")):
        for text in CPU_LINE.findall(path.read_text(errors="replace")):
            try:
                seconds = float(text)
            except ValueError:
                raise TimingError(f"{path}: CPU time '{text}' is not a number") from None
            if not seconds >= 0:
                raise TimingError(f"{path}: CPU time '{text}' cannot be a run's")
            total, seen = total + seconds, True
    return total if seen else None


def run_seconds(folder):
    """CPU seconds of one run and whether they were printed; wall-clock seconds where they were not.

    Each run uses one thread, so its wall-clock time is at least its CPU time."""
    cpu = cpu_seconds(folder)
    return (cpu, True) if cpu is not None else (wall_seconds(folder), False)


def bench_times(spec_folder):
    """Runs, total and longest seconds, and runs timed by the wall clock, of each bench under BENCH/RUN/."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise TimingError(f"{spec_folder} is missing")
    times = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if runs:
            seconds = [value for value, _ in runs]
            times[bench.name] = (len(runs), sum(seconds), max(seconds), sum(1 for _, cpu in runs if not cpu))
    if not times:
        raise TimingError(f"{spec_folder} holds no bench runs")
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description="print each bench's CPU time")
    parser.add_argument("spec_folder", help="the spec folder of a signoff run, with BENCH/RUN/ below it")
    args = parser.parse_args(argv)
    try:
        times = bench_times(args.spec_folder)
    except TimingError as error:
        print(f"runtimes: error: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<16} {'runs':>5} {'cpu s':>9} {'longest s':>10} {'wall-timed':>11}")
    for bench, (count, total, longest, walled) in times.items():
        print(f"{bench:<16} {count:>5} {total:>9.1f} {longest:>10.1f} {walled:>11}")
    if any(walled for *_, walled in times.values()):
        print("runtimes: wall-timed runs printed no CPU time and are counted by the wall clock")
    return 0


if __name__ == "__main__":
    sys.exit(main())
