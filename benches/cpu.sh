#!/bin/sh
# CPU seconds of the ngspice run that calls this through its shell command
sim=$(awk '{print $4}' /proc/$PPID/stat)
awk -v tick="$(getconf CLK_TCK)" '{printf "\ncpu_s = %.1f\n", ($14 + $15) / tick}' /proc/$sim/stat
