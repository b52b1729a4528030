#!/bin/bash
# sar_cosim.sp as a signoff command bench, with the logic built in the run folder
set -euo pipefail

root=$PWD
iverilog -g2012 -o "$SIGNOFF_DIR/sar.vvp" rtl/sar.sv

# Corner header and cells in place of the deck's own models and includes
{
    echo "* sar_cosim at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed -e '1d' -e '/^\.lib /d' -e '/^\.include /d' -e '/^\.param vdd=/d' benches/blocks/sar_cosim.sp
} > "$SIGNOFF_DIR/sar_cosim.sp"

# ngspice runs beside sar.vvp, since d_cosim opens it from the working folder
cd "$SIGNOFF_DIR"
ngspice -b sar_cosim.sp > sar_cosim.log 2>&1 || true

# A missing or unreadable sar.vvp is only a warning in ngspice, and the logic then sits still
if grep -E "^Error|Unable to open input file|mismatched XSPICE/co-simulator|simulation\(s\) aborted" sar_cosim.log; then
    exit 1
fi
grep -E "^(cal_time_us|code|code_expected|cmp_clk_rise_ps) = " sar_cosim.log
cd "$root"
python3 -m kayfold.transient code "$SIGNOFF_DIR/sar_cosim.txt" --from 4.4e-6 --name code_from_file
python3 -m kayfold.transient power "$SIGNOFF_DIR/sar_cosim.txt" --from 3.9e-6 --to 4.4e-6 --name parked_power_mw
