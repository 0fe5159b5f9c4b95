# half_p layout: the 40/2 sources' middle node in two pieces

## What failed
The first drawing of half_p for the replica loops passed DRC and extraction, and failed the match (`signoff run signoff/core.toml --only drc,lvs,pex`): "pfet_01v8_lvt: 30 in the layout, 22 in the schematic (parallel ones as one); 38 nets in the layout, 34 in the schematic", with PBG and PBC among the unmatched nets.

## Cause
Each 40/2 source (MPB, MOP, MFP, MRF) is four fingers of 10 um under its cascode of the same size. The source's two drain columns (1 and 3) were each taken up to the cascode's column above by a met2 link, but the two links were never joined. In the extracted netlist every stack was two series stacks of 20/2 over 20/2 with middle nodes of their own (pb1 as net_16_29 and net_20_87, and so on), which the match cannot merge into one 40/2 over 40/2.

## Fix
A met2 strip joins the two links in the gap between each source's gate bar and its cascode, 0.9 um above the source's diffusion. After the change the match passed with 146 devices and 12 ports.
