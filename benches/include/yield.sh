#!/bin/sh
# CI scheduling, not a measurement: lowers the calling ngspice run to nice 10, so that on a
# full machine the start-up bench, the longest chain of the whole-circuit check (a levelled
# reference, then 28 us from 0 V), keeps a core to itself while the levelled runs share the
# rest (doc/failures.md, "CI time over the sessions"). A deck calls it with
# `shell sh $ROOT/benches/include/yield.sh`; ngspice runs it through sh -c, so the ngspice
# process is found by walking up the parents. Priority changes no figure, so where it cannot
# be changed the run goes on at its own priority and the log says so.
pid=$$
hops=0
while [ "$hops" -lt 4 ] && [ "$pid" -gt 1 ]; do
    pid=$(awk '{print $4}' "/proc/$pid/stat" 2>/dev/null) || break
    [ -n "$pid" ] || break
    if [ "$(cat "/proc/$pid/comm" 2>/dev/null)" = ngspice ]; then
        if renice -n 10 -p "$pid" >/dev/null 2>&1; then
            echo "yield: ngspice run $pid at nice 10"
        else
            echo "yield: renice refused, ngspice run $pid keeps its priority"
        fi
        exit 0
    fi
    hops=$((hops + 1))
done
echo "yield: no ngspice parent found, priority unchanged"
