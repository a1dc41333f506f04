#!/bin/sh
# usage: tb/dwa_reset.sh [work folder]   (default $SIGNOFF_DIR under signoff, else build/dwa_reset)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/dwa_reset}}
mkdir -p "$work"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
liberty=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# SYNTHESIS
# without the low-power and probe cells, as the flow
yosys -q -l "$work/yosys.log" -p "
read_liberty -lib $liberty
read_slang $root/rtl/dwa.sv --top dwa
synth -top dwa -flatten
dfflibmap -dont_use *lpflow* -liberty $liberty
abc -dont_use *lpflow* -dont_use *probe* -liberty $liberty
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
stat -liberty $liberty
check -assert
write_verilog -noattr $work/dwa_netlist.v
" > /dev/null

# the netlist must be cells only
if grep -E '^\s*(always|assign .*[&|^~?])' "$work/dwa_netlist.v" > /dev/null; then
    echo "dwa_reset: the netlist has unmapped logic" >&2
    exit 1
fi

# SIMULATION
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/dwa_reset" \
    "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" \
    "$work/dwa_netlist.v" "$root/tb/dwa_reset_tb.sv" > "$work/iverilog.log" 2>&1 || {
    cat "$work/iverilog.log"
    exit 1
}
vvp -n "$work/dwa_reset"
