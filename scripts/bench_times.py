"""Time of each bench's runs in a sign-off output folder.

Each run folder holds run.log.cmd (command.log.cmd for a command bench), written as
the run starts, and run.log (command.log), last written as it ends. With one thread
per run the gap is the run's time on one core.
"""
import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    stem = "command.log" if (folder / "command.log.cmd").is_file() else "run.log"
    start = folder / f"{stem}.cmd"
    end = folder / stem
    if not start.is_file() or not end.is_file():
        raise ValueError(f"{folder}: {stem}.cmd or {stem} is missing")
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise ValueError(f"{folder}: {stem} is older than {stem}.cmd")
    return seconds


def bench_times(spec_dir):
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise ValueError(f"{spec_dir}: no such folder")
    times = {}
    for bench in sorted(p for p in spec_dir.iterdir() if p.is_dir()):
        runs = [run_seconds(r) for r in sorted(bench.iterdir()) if r.is_dir()]
        if not runs:
            raise ValueError(f"{bench}: no runs")
        times[bench.name] = runs
    if not times:
        raise ValueError(f"{spec_dir}: no benches")
    return times


def table(times):
    rows = sorted(times.items(), key=lambda item: -sum(item[1]))
    lines = ["| bench | runs | minutes, all runs | longest run, minutes |", "|---|---|---|---|"]
    for name, runs in rows:
        lines.append(f"| {name} | {len(runs)} | {sum(runs) / 60:.1f} | {max(runs) / 60:.2f} |")
    total = sum(sum(runs) for runs in times.values())
    lines.append(f"| all | {sum(len(r) for r in times.values())} | {total / 60:.1f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec_dir", help="the spec folder of a sign-off output, e.g. build/signoff/odiram/spec")
    args = parser.parse_args(argv)
    try:
        print(table(bench_times(args.spec_dir)))
    except ValueError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
