# CPU time of a simulation run

import os
import resource
import sys

MARK = "run cpu"


def process_seconds(pid):
    """User and system CPU seconds of one process, from /proc, with its parent's pid."""
    with open(f"/proc/{pid}/stat") as stream:
        text = stream.read()
    fields = text[text.rindex(")") + 2:].split()
    name = text[text.index("(") + 1:text.rindex(")")]
    ticks = os.sysconf("SC_CLK_TCK")
    return name, (int(fields[11]) + int(fields[12])) / ticks, int(fields[1])


def simulator_seconds(start=None):
    """CPU seconds of the nearest ngspice among this process's ancestors."""
    pid = os.getppid() if start is None else start
    while pid > 1:
        name, seconds, parent = process_seconds(pid)
        if name.startswith("ngspice"):
            return seconds
        pid = parent
    raise LookupError("no ngspice among the calling processes")


def child_seconds():
    """CPU seconds of every finished child of this process, the simulations of a command bench."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def line(seconds):
    return f"{MARK}: {seconds:.2f} s"


# Called from a deck's control section with 'shell python3 .../cputime.py', so that the
# simulator's own CPU time stands in its log.
if __name__ == "__main__":
    try:
        print(line(simulator_seconds()), flush=True)
    except (LookupError, OSError) as error:
        print(f"cputime: error: {error}", file=sys.stderr)
        sys.exit(1)
