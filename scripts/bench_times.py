#!/usr/bin/env python3
"""Minutes of each bench of a sign-off run, from the times at which signoff wrote each run's
command line and log (LOG.cmd at the start, LOG at the end)."""
import argparse
import os
import sys

LOGS = ("run.log", "command.log")


class TimesError(Exception):
    pass


def run_seconds(folder):
    """Seconds from a run's command line to the end of its log, or None for a folder that is no run."""
    for log in LOGS:
        command = os.path.join(folder, log + ".cmd")
        if os.path.exists(command):
            end = os.path.join(folder, log)
            if not os.path.exists(end):
                raise TimesError(f"{folder}: {log}.cmd without {log}, the run did not end")
            seconds = os.path.getmtime(end) - os.path.getmtime(command)
            if seconds < 0:
                raise TimesError(f"{folder}: {log} is older than its command line")
            return seconds
    return None


def bench_times(spec):
    """{bench: (runs, minutes in all, longest run in minutes)} under a run's spec folder."""
    if not os.path.isdir(spec):
        raise TimesError(f"{spec} is no folder")
    result = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        durations = []
        for run in sorted(os.listdir(path)):
            if os.path.isdir(os.path.join(path, run)):
                seconds = run_seconds(os.path.join(path, run))
                if seconds is not None:
                    durations.append(seconds)
        if durations:
            result[bench] = (len(durations), sum(durations) / 60, max(durations) / 60)
    if not result:
        raise TimesError(f"{spec} holds no finished run")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", nargs="+", help="spec folders of sign-off runs, such as build/signoff/mudth/spec")
    args = parser.parse_args(argv)
    rows = []
    try:
        for spec in args.spec:
            config = os.path.basename(os.path.dirname(os.path.abspath(spec)))
            times = sorted(bench_times(spec).items(), key=lambda item: -item[1][1])
            rows += [(config, bench, runs, minutes, longest) for bench, (runs, minutes, longest) in times]
    except (OSError, TimesError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print("| Configuration | Bench | Runs | Minutes | Longest run |")
    print("|---|---|---|---|---|")
    for config, bench, runs, minutes, longest in rows:
        print(f"| {config} | {bench} | {runs} | {minutes:.1f} | {longest:.1f} |")
    print(f"| all | | {sum(row[2] for row in rows)} | {sum(row[3] for row in rows):.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
