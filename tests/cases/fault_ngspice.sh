#!/bin/sh
# A planted-fault ngspice for tests/engine.test: DOCAP_FAULT chooses the
# fault, DOCAP_REAL_NGSPICE is the real binary. Called as ngspice is:
# "-b deck.sp" in the run's folder, output to the log by the caller.
real=${DOCAP_REAL_NGSPICE:-ngspice}
case "$1" in --version|-v) exec "$real" "$@" ;; esac
# a fault fires once per marker file when DOCAP_FAULT_ONCE names one
if [ -n "${DOCAP_FAULT_ONCE:-}" ]; then
  if [ -e "$DOCAP_FAULT_ONCE" ]; then exec "$real" "$@"; fi
  : > "$DOCAP_FAULT_ONCE"
fi
# DOCAP_FAULT_CELL: the fault only in the decks of that cell (their title
# line names it); the others run as they are
if [ -n "${DOCAP_FAULT_CELL:-}" ] && ! head -1 "$2" | grep -qE -- "__${DOCAP_FAULT_CELL}( |$)"; then
  exec "$real" "$@"
fi
case "${DOCAP_FAULT:-}" in
  unreachable)
    # every output threshold moved beyond the supply: no crossing exists
    sed -E 's/(targ v\([^)]*\) val=)[0-9.eE+-]+/\19.0/' "$2" > fault.sp && exec "$real" -b fault.sp ;;
  garbage)  echo "Segmentation fault? 0x7f3a garbage 1.76697e+09"; exit 0 ;;
  empty)    exit 0 ;;
  crash)    "$real" "$@" | head -c 300; kill -9 $$ ;;
  slow)     sleep 30; exec "$real" "$@" ;;
  firststep)
    # a whole log that also holds the failure of a point's abort guard
    # (a transient stopped at its first step leaves time a scalar)
    "$real" "$@"; echo 'Error: Can'"'"'t evaluate "time[dcp_n]"' ;;
  badvalue)
    # a whole log whose first echoed value line is spoiled: DOCAP_FAULT_VALUE
    # is the value put in its place (-1e30, nan, 1e+39), or "drop" to leave
    # the line out
    v=${DOCAP_FAULT_VALUE:--1e30}
    if [ "$v" = drop ]; then
      "$real" "$@" 2>&1 | sed -E '0,/^DOCAP [^ ]+ /{/^DOCAP [^ ]+ /d}'
    else
      "$real" "$@" 2>&1 | sed -E "0,/^DOCAP [^ ]+ /s/^(DOCAP [^ ]+) [^ ]+/\1 $v/"
    fi ;;
  spin)     while :; do :; done ;;
  fill)
    # the disk under the cache filled (DOCAP_FAULT_FILL: a file to grow
    # until no space is left), then a crash: the retry meets a full disk
    dd if=/dev/zero of="$DOCAP_FAULT_FILL" bs=65536 2>/dev/null
    kill -9 $$ ;;
  *)        exec "$real" "$@" ;;
esac
