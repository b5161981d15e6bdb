# ============================================================================
# cpu_monitor.py : processor time of each sign-off run
# ============================================================================
"""Usage: python3 scripts/cpu_monitor.py watch RECORD    (until SIGTERM)
       python3 scripts/cpu_monitor.py table RECORD
       python3 scripts/cpu_monitor.py markdown RECORD

watch samples /proc once a second and keeps, for every process that works
for the sign-off, its processor time and the run folder that it works in:
$SIGNOFF_DIR where the process has it (command benches and their own
simulations), else its working folder (decks). table sums the record by
configuration, bench and corner; markdown writes the same as the README's
table.
"""

import os
import re
import signal
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
MARK = "build/signoff/"


class RecordError(Exception):
    """A record or a /proc line that cannot be read."""


def cpu_seconds(stat_text):
    """User plus system time of a process from its /proc/PID/stat line."""
    # the command name may hold spaces and brackets, so split after the last ')'
    head, bracket, tail = stat_text.rpartition(")")
    fields = tail.split()
    if not bracket or len(fields) < 13:
        raise RecordError(f"unreadable stat line: {stat_text[:80]!r}")
    try:
        return (int(fields[11]) + int(fields[12])) / TICKS
    except ValueError:
        raise RecordError(f"unreadable stat line: {stat_text[:80]!r}") from None


def run_folder(environ_text, cwd):
    """The sign-off run folder that a process works for, or None."""
    for entry in environ_text.split("\0"):
        if entry.startswith("SIGNOFF_DIR="):
            return entry.partition("=")[2]
    return cwd if MARK in cwd else None


def place(folder):
    """(configuration, bench, point) of a run folder under build/signoff."""
    tail = folder[folder.index(MARK) + len(MARK):].split("/")
    if len(tail) >= 4 and tail[1] == "spec":
        return tail[0], tail[2], tail[3]
    return tail[0], tail[1] if len(tail) > 1 else "-", "-"


def sample(seen):
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            with open(f"/proc/{entry.name}/environ", "rb") as handle:
                environ = handle.read().decode(errors="replace")
            cwd = os.readlink(f"/proc/{entry.name}/cwd")
            with open(f"/proc/{entry.name}/stat") as handle:
                stat = handle.read()
        except OSError:
            continue
        folder = run_folder(environ, cwd)
        if folder is None or MARK not in folder:
            continue
        name = stat[stat.find("(") + 1:stat.rfind(")")]
        started = stat.rpartition(")")[2].split()[19:20]
        key = (entry.name, name, *started)
        seen[key] = (folder, max(cpu_seconds(stat), seen.get(key, ("", 0.0))[1]))


def watch(record):
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    while not stop:
        sample(seen)
        time.sleep(1.0)
    with open(record, "w") as handle:
        for (pid, name, *_), (folder, seconds) in sorted(seen.items()):
            handle.write(f"{pid}\t{name}\t{seconds:.2f}\t{folder}\n")


def read_record(record):
    rows = []
    for number, line in enumerate(Path(record).read_text().splitlines(), 1):
        parts = line.split("\t")
        if len(parts) != 4 or not re.fullmatch(r"\d+(\.\d+)?", parts[2]) or MARK not in parts[3]:
            raise RecordError(f"{record} line {number} is garbled: {line!r}")
        rows.append((parts[1], float(parts[2]), parts[3]))
    if not rows:
        raise RecordError(f"{record} holds no process")
    return rows


def table(rows):
    """{(configuration, bench): {point: seconds}} summed over the processes."""
    sums = {}
    for _, seconds, folder in rows:
        configuration, bench, point = place(folder)
        corner = point.split("_sample_")[0]
        bucket = sums.setdefault((configuration, bench), {})
        bucket[corner] = bucket.get(corner, 0.0) + seconds
    return sums


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def markdown(sums):
    """README table: CPU minutes of each bench by corner, and their sum."""
    lines = ["| Configuration | Bench | " + " | ".join(CORNERS) + " | other | all |",
             "|---|---|" + "---|" * (len(CORNERS) + 2)]
    total = 0.0
    for (configuration, bench), corners in sorted(sums.items()):
        other = sum(seconds for corner, seconds in corners.items() if corner not in CORNERS)
        cells = [corners.get(corner) for corner in CORNERS] + [other or None, sum(corners.values())]
        total += cells[-1]
        text = ["" if seconds is None else f"{seconds / 60:.1f}" for seconds in cells]
        lines.append(f"| {configuration} | {bench} | " + " | ".join(text) + " |")
    lines.append("| all | |" + " |" * (len(CORNERS) + 1) + f" {total / 60:.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3 or argv[1] not in ("watch", "table", "markdown"):
        print(__doc__)
        return 2
    if argv[1] == "watch":
        watch(argv[2])
        return 0
    sums = table(read_record(argv[2]))
    if argv[1] == "markdown":
        print(markdown(sums))
        return 0
    total = 0.0
    print(f"{'configuration':<14}{'bench':<26}{'CPU min':>9}   by corner")
    for (configuration, bench), corners in sorted(sums.items()):
        minutes = sum(corners.values()) / 60
        total += minutes
        spread = ", ".join(f"{corner} {seconds / 60:.1f}" for corner, seconds in sorted(corners.items()))
        print(f"{configuration:<14}{bench:<26}{minutes:>9.1f}   {spread}")
    print(f"{'all':<40}{total:>9.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except RecordError as error:
        print(f"Error: cpu_monitor.py: {error}")
        sys.exit(1)
