#!/bin/sh
# ------------------------------------------------------------------
# thrum_seq_build.sh
# Sequencer compiled for d_cosim in the run folder
# ------------------------------------------------------------------

set -eu
root=$1

rm -f thrum_seq.vvp thrum_seq_built.cir
iverilog -g2012 -s thrum_seq_cosim -o thrum_seq.vvp \
  "$root/benches/thrum_seq_cosim.sv" "$root/rtl/thrum_seq.sv"

# The deck sources this file and stops when it is missing, because
# d_cosim hangs on a missing .vvp instead of failing.
printf '* sequencer built\n.control\nlet sequencer_built = 1\n.endc\n' > thrum_seq_built.cir
