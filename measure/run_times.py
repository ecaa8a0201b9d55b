#!/usr/bin/env python3
"""Simulation time of each bench in a sign-off run, from its run folders.

Every ngspice run is one thread on a core of its own, so the time from a run's command
file to the last line of its log is close to its CPU time. The sum over a bench's runs
(corners, samples and fault reruns) is what that bench costs CI. A command bench (the model,
the sequencer's benches and its flow) logs to command.log; the flow runs on two cores, so
its wall time understates its CPU time.
"""

import argparse
import os
import sys


def bench_times(root):
    """{bench: (runs, seconds)} for every run.log or command.log under root."""
    table = {}
    for folder, _, files in os.walk(root):
        logs = [name for name in ("run.log", "command.log")
                if name in files and name + ".cmd" in files]
        if not logs:
            continue
        log = logs[0]
        parts = os.path.relpath(folder, root).split(os.sep)
        if "spec" not in parts or parts.index("spec") + 1 >= len(parts):
            continue
        bench = parts[parts.index("spec") + 1]
        if "faults" in parts:
            bench += " (faults)"
        start = os.path.getmtime(os.path.join(folder, log + ".cmd"))
        end = os.path.getmtime(os.path.join(folder, log))
        runs, seconds = table.get(bench, (0, 0.0))
        table[bench] = (runs + 1, seconds + max(end - start, 0.0))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME of each configuration")
    args = parser.parse_args(argv)
    status = 0
    for root in args.folders:
        table = bench_times(root)
        if not table:
            print(f"run times: no runs under {root}", file=sys.stderr)
            status = 1
            continue
        total = sum(seconds for _, seconds in table.values())
        print(f"run times under {root}: {total:.0f} s")
        for bench, (runs, seconds) in sorted(table.items(), key=lambda item: -item[1][1]):
            print(f"  {bench:<24} {runs:4d} runs {seconds:8.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
