"""Print the CPU seconds of the ngspice process that runs this script through its shell command.

The control language has no vector for CPU time, so the count is read from /proc: the parent is
ngspice itself, or the shell that ngspice started, whose parent is ngspice.
"""

import os

tick = os.sysconf("SC_CLK_TCK")
pid = os.getppid()
with open(f"/proc/{pid}/stat") as handle:
    stat = handle.read()
if "ngspice" not in stat.split()[1]:
    pid = int(stat.split()[3])
    with open(f"/proc/{pid}/stat") as handle:
        stat = handle.read()
fields = stat.split()
print(f"\ncpu_s = {(int(fields[13]) + int(fields[14])) / tick:.1f}")
