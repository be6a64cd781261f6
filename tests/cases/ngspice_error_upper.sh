#!/bin/sh
# Deliberate test stand-in for ngspice: runs the real ngspice named by REAL_NGSPICE,
# then prints an indented error line in capitals and exits 0.
if [ "$1" = "-v" ]; then
    exec "$REAL_NGSPICE" "$@"
fi
"$REAL_NGSPICE" "$@" || exit $?
echo "   ERROR: stand-in failure after the run"
