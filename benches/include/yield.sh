#!/bin/sh
# CI scheduling, not a measurement: lowers the calling ngspice run to nice $1 (19 unless
# given). The whole-circuit check starts all its points at once on 8 cores; run side by side,
# 22 runs took twice their CPU time alone, so the eight longest (the start-up bench, the pce
# points at 3.0 V with their settling runs, the vcr points) keep nice 0 and the shorter runs
# fill the cores as those end (doc/failures.md, "CI time over the sessions"). A deck calls it
# with `shell sh $ROOT/benches/include/yield.sh`; ngspice runs it through sh -c, so the
# ngspice process is found by walking up the parents. Priority changes no figure, so where it
# cannot be changed the run goes on at its own priority and the log says so.
level=${1:-19}
pid=$$
hops=0
while [ "$hops" -lt 4 ] && [ "$pid" -gt 1 ]; do
    pid=$(awk '{print $4}' "/proc/$pid/stat" 2>/dev/null) || break
    [ -n "$pid" ] || break
    if [ "$(cat "/proc/$pid/comm" 2>/dev/null)" = ngspice ]; then
        if renice -n "$level" -p "$pid" >/dev/null 2>&1; then
            echo "yield: ngspice run $pid at nice $level"
        else
            echo "yield: renice refused, ngspice run $pid keeps its priority"
        fi
        exit 0
    fi
    hops=$((hops + 1))
done
echo "yield: no ngspice parent found, priority unchanged"
