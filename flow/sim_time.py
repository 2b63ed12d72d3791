"""Summed single-thread simulation time of a sign-off run, printed by CI.

Every simulation that `signoff run` starts (one ngspice thread each) leaves a run folder under
build/signoff/: a deck bench writes run.sp when it starts and run.log (and post.log, where the
bench has a post script) as it goes; a command bench writes header.spice when it starts and
command.log as it goes. A run's time is from its start file's last write to the last write of
its logs (a post script's own decks, in a folder inside the run's, are part of the run and end
before its post.log). The sum over all runs is the single-thread time that a machine with fewer cores has
to work through (CI may run on 2 cores; the aim is under 3 hours).

    python3 flow/sim_time.py build/signoff

prints one line a bench (runs, summed seconds, longest run), then the total in seconds and
hours. It exits non-zero when it finds no run, or a run folder whose log is missing (a run that
did not finish is not a zero).
"""
import sys
from collections import defaultdict
from pathlib import Path

STARTS = ("run.sp", "header.spice")
LOGS = ("run.log", "post.log", "command.log")


def run_seconds(folder):
    """Seconds from the start file's write to the last log's write, for one run folder."""
    folder = Path(folder)
    start = next((folder / name for name in STARTS if (folder / name).is_file()), None)
    if start is None:
        raise ValueError(f"{folder}: no run.sp or header.spice")
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise ValueError(f"{folder}: started ({start.name}) but no log was written")
    return max(log.stat().st_mtime for log in logs) - start.stat().st_mtime


def bench_of(folder, top):
    """The bench a run folder belongs to: the path's part after 'spec' (or the folder under top)."""
    parts = Path(folder).relative_to(top).parts
    if "spec" in parts and parts.index("spec") + 1 < len(parts):
        name = parts[parts.index("spec") + 1]
    else:
        name = parts[0]
    return f"{parts[0]}/{name}"


def summed(top):
    """{bench: [seconds of each run]} over every run folder below top."""
    top = Path(top)
    runs = defaultdict(list)
    folders = sorted({p.parent for name in STARTS for p in top.rglob(name)})
    for folder in folders:
        if any(parent in folders for parent in folder.parents):
            continue  # a folder of a run's own (a post script's decks): its time is in the run's logs
        runs[bench_of(folder, top)].append(run_seconds(folder))
    if not runs:
        raise ValueError(f"{top}: no simulation run found")
    return runs


def main(argv):
    if len(argv) != 2:
        print("usage: sim_time.py BUILD_SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    try:
        runs = summed(argv[1])
    except (ValueError, OSError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    total = 0.0
    for bench, times in sorted(runs.items()):
        total += sum(times)
        print(f"{bench:32s} {len(times):4d} runs {sum(times):8.0f} s (longest {max(times):.0f} s)")
    print(f"summed single-thread simulation time: {total:.0f} s = {total / 3600:.2f} h "
          f"(aim: under 3 h, for a 2-core CI machine within 120 minutes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
