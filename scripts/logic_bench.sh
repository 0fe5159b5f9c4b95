#!/usr/bin/env bash
# Logic bench: ragexc_ctrl in d_cosim around the model, and its reset test in Icarus.
set -euo pipefail

root="$(pwd)"
run="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
mkdir -p "$run"

fail() {
  echo "logic_bench: $1" >&2
  exit 1
}

# The named log ends in the bench's own log when a step fails.
step() {
  local log="$1"
  shift
  if ! "$@" > "$run/$log" 2>&1; then
    tail -20 "$run/$log" >&2
    fail "$1 failed, see $log"
  fi
}

# RTL for d_cosim, the reset test, and the model
step iverilog_cosim.log iverilog -g2012 -Wall -Wno-timescale -o "$run/ragexc_ctrl.vvp" \
  "$root/benches/logic/ragexc_ctrl_cosim.sv" "$root/rtl/ragexc_ctrl.sv"
step iverilog_reset.log iverilog -g2012 -Wall -Wno-timescale -o "$run/ragexc_ctrl_reset_tb.vvp" \
  "$root/benches/logic/ragexc_ctrl_reset_tb.sv" "$root/rtl/ragexc_ctrl.sv"
step openvaf.log openvaf "$root/model/ragexc.va" -o "$run/ragexc.osdi"

# The model must be loaded before the deck is read, so it goes in a .spiceinit of the
# run folder, which SPICE_USERINIT_DIR points ngspice to in place of any other.
echo "osdi ragexc.osdi" > "$run/.spiceinit"
rm -f "$run/logic.txt"
(cd "$run" && export SPICE_USERINIT_DIR="$run" && step ngspice.log ngspice -b "$root/benches/logic/logic.sp")
if grep -q -i -E "^error|simulation interrupted|aborted|timestep too small" "$run/ngspice.log"; then
  tail -20 "$run/ngspice.log" >&2
  fail "ngspice reported an error, see ngspice.log"
fi

# checks on the record; the stop time must match the deck's tran line
PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}" SIGNOFF_DIR="$run" python3 -m ragexc_measure logic \
  --pad-current 0.4e-3 --normal-from 3e-6 --normal-to 4e-6 --stop 88e-6 logic.txt \
  || fail "the checks of the record could not run"

# reset test
step reset.log vvp -n "$run/ragexc_ctrl_reset_tb.vvp"
grep "^unknown output" "$run/reset.log" || true
for name in reset_cases x_outputs; do
  line="$(grep -E "^$name = [0-9]+$" "$run/reset.log" || true)"
  [ "$(printf '%s\n' "$line" | grep -c .)" = 1 ] || fail "no single $name line in reset.log"
  echo "$line"
done
