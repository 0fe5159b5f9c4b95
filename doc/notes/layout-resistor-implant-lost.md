# Layout script: res_high_po read back as plain poly after Magic's full DRC

## What failed
After the layout script was changed to run Magic's DRC in its full style before writing the GDS, `signoff extract signoff/core.toml half_n` reported "res_generic_po: 2 in the layout, 0 in the schematic; res_high_po: 0 in the layout, 2 in the schematic", for RGA and RAZ. The same script with the fast DRC style had matched.

## Cause
The two GDS files were compared with KLayout's Python module: the one written after the fast check has the resistor implant layer (rpm, 86/20) over both resistors, and the one written after the full check has no shape on 86/20 at all. Magic reports its output style as "gdsii" in both cases, and selecting that style again before writing did not bring the layer back.

## Fix
The script writes every cell's GDS before the first DRC check, and runs the full-style check afterwards on the cells still in memory. The extracted netlist then holds two res_high_po devices and the match passes.
