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
  *)        exec "$real" "$@" ;;
esac
