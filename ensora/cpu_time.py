"""Prints the CPU time of the ngspice process that runs this script through its shell command."""

import os
import sys
from pathlib import Path


def ticks_per_second():
    return os.sysconf("SC_CLK_TCK")


def stat(pid):
    text = Path(f"/proc/{pid}/stat").read_text()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), (int(fields[11]) + int(fields[12])) / ticks_per_second()


def main():
    pid = os.getppid()
    while pid > 1:
        name, parent, seconds = stat(pid)
        if name.startswith("ngspice"):
            print(f"ngspice CPU time: {seconds:.1f} s")
            return
        pid = parent
    sys.exit("no ngspice process above this one")


if __name__ == "__main__":
    main()
