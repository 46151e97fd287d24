#!/bin/sh
# ---------------------------------------------------------------------------
# logic_power.sh     fold_logic synthesis, power and slack
# ---------------------------------------------------------------------------
set -eu

out=${1:-build/logic}
pdk_root=${PDK_ROOT:-/opt/pdk}
libraries=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib
liberty=$libraries/sky130_fd_sc_hd__tt_025C_1v80.lib
slow_liberty=$libraries/sky130_fd_sc_hd__ss_n40C_1v60.lib

# yosys-abc writes its scratch files under TMPDIR
TMPDIR=/tmp
export TMPDIR

mkdir -p "$out"
rm -f "$out/power.txt"

# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------
# The lpflow isolation cells are kept out because they need a switched
# supply that the macro does not have.
yosys -q -l "$out/synth.log" -p "
  read_slang rtl/fold_logic.sv
  synth -top fold_logic -flatten
  dfflibmap -liberty $liberty -dont_use *lpflow*
  abc -liberty $liberty -dont_use *lpflow*
  setundef -zero
  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
  opt_clean -purge
  stat -liberty $liberty
  write_verilog -noattr $out/fold_logic_netlist.v
"

# ---------------------------------------------------------------------------
# Power and slow-corner slack
# ---------------------------------------------------------------------------
LOGIC_LIBERTY=$liberty LOGIC_SLOW_LIBERTY=$slow_liberty LOGIC_NETLIST=$out/fold_logic_netlist.v LOGIC_OUT=$out \
  sta -no_init -no_splash -exit flow/logic_power.tcl > "$out/sta.log" 2>&1 || {
    cat "$out/sta.log"
    exit 1
  }

for figure in logic_power_mw setup_slack_ns; do
  grep -q "^$figure = " "$out/power.txt" 2>/dev/null || { echo "logic_power: no $figure written"; exit 1; }
done
cat "$out/power.txt"
