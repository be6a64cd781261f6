#!/bin/sh
# Deliberate test stand-in for ngspice: answers -v like ngspice 45, then fails every run
# with exit status 3 and no Error line.
if [ "$1" = "-v" ]; then
    printf '******\n** ngspice-45 : Circuit level simulation program\n'
    exit 0
fi
echo "stand-in ngspice: stopping"
exit 3
