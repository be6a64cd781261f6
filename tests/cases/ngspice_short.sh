#!/bin/sh
# Deliberate test stand-in for ngspice: runs the real ngspice named by REAL_NGSPICE,
# then cuts the last line off the first wrdata file, as a run stopped early would.
if [ "$1" = "-v" ]; then
    exec "$REAL_NGSPICE" "$@"
fi
"$REAL_NGSPICE" "$@" || exit $?
sed -i '$d' l1.txt
