#!/bin/sh
# cpu_s of the ngspice process that runs this script through its shell command
pid=$$
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
        awk -v tick="$(getconf CLK_TCK)" '{printf "cpu_s = %.2f\n", ($14 + $15) / tick}' /proc/$pid/stat
        exit 0
    fi
    pid=$(awk '{print $4}' /proc/$pid/stat)
done
echo "error: no ngspice process above this shell" >&2
exit 1
