#!/bin/sh
# Deliberate test stand-in for ngspice: runs the real ngspice named by REAL_NGSPICE,
# then overwrites line 100 of the first wrdata file with text that is not a number.
if [ "$1" = "-v" ]; then
    exec "$REAL_NGSPICE" "$@"
fi
"$REAL_NGSPICE" "$@" || exit $?
sed -i '100s/.*/ 1.980000e+00  not-a-number/' l1.txt
