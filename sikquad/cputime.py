"""Core-seconds of each bench in a finished signoff run folder, as a markdown table.

python3 -m sikquad.cputime RUN [RUN ...]

RUN is a folder that `signoff run` (build/signoff/NAME) or `signoff sim --out` left. Every run of a
bench has a folder RUN/spec/BENCH/CASE, and reruns of a planted fault nest a whole run under
RUN/faults/NAME/run. In a case folder signoff starts each process (ngspice on the deck, the post
script, or a command bench) with its output in X.log and its command line in X.log.cmd, and each
takes one core (ngspice runs on one thread).

The time of one process is its log's modification time minus the log's birth time. signoff creates
the log as the process starts, once a core is free, and the process writes it until it ends;
X.log.cmd and the deck are written before signoff waits for a core, so they would count the wait.
Birth times come from statx(2); a file system that does not record them fails here. The folder
must be read where signoff left it: a copy has new birth times.
"""

import ctypes
import ctypes.util
import os
import pathlib
import sys

AT_FDCWD = -100
STATX_BTIME = 0x800
STATX_SIZE = 256      # bytes of struct statx
MASK_OFFSET = 0       # __u32 stx_mask
BTIME_OFFSET = 80     # struct statx_timestamp stx_btime: __s64 tv_sec, __u32 tv_nsec


class CputimeError(RuntimeError):
    """A run folder, log or time that is missing or cannot be read."""


_libc = ctypes.CDLL(ctypes.util.find_library("c"), use_errno=True)


def birth_time(path):
    """Birth time of a file in seconds since the epoch, from statx(2)."""
    if not hasattr(_libc, "statx"):
        raise CputimeError("the C library has no statx, so birth times cannot be read")
    buffer = ctypes.create_string_buffer(STATX_SIZE)
    if _libc.statx(AT_FDCWD, os.fsencode(path), 0, STATX_BTIME, buffer) != 0:
        error = ctypes.get_errno()
        raise CputimeError(f"{path}: statx failed: {os.strerror(error)}")
    mask = int.from_bytes(buffer.raw[MASK_OFFSET:MASK_OFFSET + 4], "little")
    if not mask & STATX_BTIME:
        raise CputimeError(f"{path}: the file system records no birth time")
    seconds = int.from_bytes(buffer.raw[BTIME_OFFSET:BTIME_OFFSET + 8], "little", signed=True)
    nanoseconds = int.from_bytes(buffer.raw[BTIME_OFFSET + 8:BTIME_OFFSET + 12], "little")
    return seconds + nanoseconds * 1e-9


def process_seconds(log):
    """Run time of the process that wrote one log."""
    seconds = os.stat(log).st_mtime - birth_time(log)
    if seconds < 0:
        raise CputimeError(f"{log}: modified before it was created ({seconds:.3f} s)")
    return seconds


def case_seconds(folder):
    """Core-seconds of one run of a bench: the sum over the processes that signoff started in it."""
    folder = pathlib.Path(folder)
    commands = sorted(folder.glob("*.log.cmd"))
    if not commands:
        raise CputimeError(f"{folder}: no log")
    total = 0.0
    for command in commands:
        log = command.with_name(command.name[:-len(".cmd")])
        if not log.is_file():
            raise CputimeError(f"{folder}: {command.name} without its log {log.name}")
        total += process_seconds(log)
    return total


def bench_folders(run):
    """(key, case folder) of every bench run in a run folder, fault reruns keyed apart."""
    run = pathlib.Path(run)
    if not run.is_dir():
        raise CputimeError(f"{run}: no such run folder")
    found = []
    for spec in sorted(p for p in run.rglob("spec") if p.is_dir()):
        relative = spec.relative_to(run).parts
        fault = "faults" in relative[:-1]
        for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
            for case in sorted(p for p in bench.iterdir() if p.is_dir()):
                found.append(((bench.name, fault), case))
    if not found:
        raise CputimeError(f"{run}: no bench run (no spec/BENCH/CASE folder)")
    return found


def bench_seconds(run):
    """{(bench, fault rerun): (runs, core-seconds)} of one run folder."""
    totals = {}
    for key, case in bench_folders(run):
        runs, seconds = totals.get(key, (0, 0.0))
        totals[key] = (runs + 1, seconds + case_seconds(case))
    return totals


def table(run, totals):
    """Markdown table, the benches by core-seconds, most first, and the total."""
    lines = [f"Core-seconds of the benches in `{run}` (each process's log, birth to last write):", "",
             "| bench | runs | core-seconds |", "|---|---|---|"]
    for (bench, fault), (runs, seconds) in sorted(totals.items(), key=lambda item: (-item[1][1], item[0])):
        lines.append(f"| {bench}{', fault reruns' if fault else ''} | {runs} | {seconds:.1f} |")
    runs = sum(r for r, _ in totals.values())
    seconds = sum(s for _, s in totals.values())
    lines.append(f"| total | {runs} | {seconds:.1f} ({seconds / 60:.1f} core-minutes) |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m sikquad.cputime RUN [RUN ...]", file=sys.stderr)
        return 2
    tables = []
    try:
        for run in argv:
            tables.append(table(run, bench_seconds(run)))
    except (CputimeError, OSError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print("\n\n".join(tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())
