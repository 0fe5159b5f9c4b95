# Flow: the stock flow stopped under make -j

## What failed

With `.ci/run` building the logic and the layout side by side (`make -j 2 logic layout`), the stock OpenROAD flow stopped at once with "No rule to make target .../2_1_floorplan.sdc" (clean-clone CI on commit 64850f1, build/logic/flow/orfs.log). flow/run.sh calls the flow's own make, which inherited the outer make's jobs through MAKEFLAGS and ran its steps out of order.

## Fix

flow/run.sh runs the stock flow with MAKEFLAGS, MFLAGS and MAKELEVEL cleared. `make -j 2 logic layout` then gave the same routed netlist as a plain `make logic` (compared byte for byte), and the clean-clone CI on commit 4a8cc15 passed.
