#!/usr/bin/env python3
"""Single-core run time of each bench in signoff's run folders, and their sum.

`python3 benches/bench_times.py build/signoff` walks every configuration's run folders
under the given folder. A run folder is one that holds a signoff command file
(run.log.cmd for a deck, command.log.cmd for a command bench), other than a fault's
own log of its patch and rerun (CONFIG/faults/FAULT); each run is one
ngspice or command process on one thread, so its time is the span of its files'
modification times, from the command file written at its start to the last file
written. Runs are grouped by configuration, by fault (or the spec check) and by bench,
and the table ends with the sum in minutes of one core. A folder given that holds no run
folder, or a run folder with no file after its command file, exits non-zero.
"""
import os
import sys

START_FILES = ("run.log.cmd", "command.log.cmd")


class TimesError(Exception):
    pass


def run_span(folder):
    """Seconds from the run's command file to the last file written in its folder."""
    names = [name for name in os.listdir(folder)
             if os.path.isfile(os.path.join(folder, name))]
    starts = [os.path.getmtime(os.path.join(folder, name))
              for name in START_FILES if name in names]
    if not starts:
        raise TimesError(f"{folder}: no command file")
    last = max(os.path.getmtime(os.path.join(folder, name)) for name in names)
    if last <= min(starts):
        raise TimesError(f"{folder}: nothing was written after the command file")
    return last - min(starts)


def group_of(relative):
    """(configuration, check, bench) of a run folder's path below the root.

    Paths are CONFIG/spec/BENCH/RUN for the spec check,
    CONFIG/faults/FAULT/run/spec/BENCH/RUN for a fault's rerun and spec/BENCH/RUN in the
    folder of one signoff sim.
    """
    parts = relative.split(os.sep)
    if len(parts) == 3 and parts[0] == "spec":
        # the folder of one signoff sim (--out), which has no configuration level
        return "sim", "spec", parts[1]
    if len(parts) == 4 and parts[1] == "spec":
        return parts[0], "spec", parts[2]
    if len(parts) == 7 and parts[1] == "faults" and parts[3] == "run" and parts[4] == "spec":
        return parts[0], f"fault {parts[2]}", parts[5]
    raise TimesError(f"{relative}: not a run folder of the spec check or of a fault")


def collect(root):
    """{(configuration, check, bench): [seconds of each run]} below root."""
    if not os.path.isdir(root):
        raise TimesError(f"{root}: no such folder")
    groups = {}
    for folder, _, files in os.walk(root):
        if not any(name in files for name in START_FILES):
            continue
        relative = os.path.relpath(folder, root)
        parts = relative.split(os.sep)
        if len(parts) == 3 and parts[1] == "faults":
            # a fault's own log of its patch and rerun, whose runs are counted below it
            continue
        key = group_of(relative)
        groups.setdefault(key, []).append(run_span(folder))
    if not groups:
        raise TimesError(f"{root}: holds no run folder")
    return groups


def table(groups):
    """The table's lines, the longest bench first, and the sum in minutes."""
    lines = [f"{'configuration':<14} {'check':<28} {'bench':<18} {'runs':>5} {'minutes':>8}"]
    total = 0.0
    for key, spans in sorted(groups.items(), key=lambda item: -sum(item[1])):
        minutes = sum(spans) / 60
        total += minutes
        lines.append(f"{key[0]:<14} {key[1]:<28} {key[2]:<18} {len(spans):>5} {minutes:>8.1f}")
    lines.append(f"sum of single-core run time: {total:.1f} minutes ({total / 60:.2f} hours)")
    return lines, total


def main(arguments):
    if len(arguments) != 1:
        print("usage: bench_times.py SIGNOFF_BUILD_FOLDER", file=sys.stderr)
        return 2
    try:
        lines, _ = table(collect(arguments[0]))
    except (TimesError, OSError) as error:
        print(f"bench_times.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
