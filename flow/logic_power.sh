#!/bin/sh
# ---------------------------------------------------------------------------
# logic_power.sh     fold_logic synthesis and power estimate
# ---------------------------------------------------------------------------
set -eu

out=${1:-build/logic}
pdk_root=${PDK_ROOT:-/opt/pdk}
liberty=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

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
# Power
# ---------------------------------------------------------------------------
LOGIC_LIBERTY=$liberty LOGIC_NETLIST=$out/fold_logic_netlist.v LOGIC_OUT=$out \
  sta -no_init -no_splash -exit flow/logic_power.tcl > "$out/sta.log" 2>&1 || {
    cat "$out/sta.log"
    exit 1
  }

test -s "$out/power.txt" || { echo "logic_power: no power figure written"; exit 1; }
cat "$out/power.txt"
