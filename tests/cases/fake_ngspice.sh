#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# fake_ngspice.sh: ngspice stand-in that holds its run open
# ----------------------------------------------------------------------------
# The model-load run ends at once; every other run records its pid and
# waits, so that a test can kill the sizer while runs are open.
if [ "$(basename "$PWD")" = load_only ]; then
    echo "load_done = 1"
    exit 0
fi
echo $$ > "$NQ_FAKE_PIDS/$(basename "$PWD").pid"
exec sleep 300
