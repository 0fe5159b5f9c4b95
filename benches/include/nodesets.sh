#!/bin/sh
# Turns the operating point that a deck printed to op_nodes.txt into .nodeset lines, and
# writes run_nodesets.sp: the run's netlist without its control block, with those lines.
# Run from the run's folder by the deck's control block (shell), before it sources
# run_nodesets.sp.
set -e
grep -v '[#(]' op_nodes.txt | sed -E -n 's/^([^ ]+) = ([^ ]+).*/.nodeset v(\1)=\2/p' > nodesets.inc
test -s nodesets.inc
sed -e '/^\.control/,/^\.endc/d' -e 's/^\.end$/.include nodesets.inc\n.end/' run.sp > run_nodesets.sp
grep -q '^\.include nodesets.inc' run_nodesets.sp
