#!/bin/sh
# Regenerates sine_h2h3.txt, rout_sweep.txt and gain_sweep.txt from cases.cir with ngspice.
set -e
cd "$(dirname "$0")"
ngspice -b cases.cir
