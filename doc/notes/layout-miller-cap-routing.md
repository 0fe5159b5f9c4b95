# half_p layout: the Miller cap's plates on the wrong nets, then too close to other metal

## What failed
The first drawing of the Miller cap XCM (XP to FP, cap_mim_m3_1 18 x 18 um, placed over the assist cap) failed the match (`signoff run signoff/core.toml --only drc,lvs,pex`): the new cap's bottom plate came out on VDD, and FP lacked one cap_mim_m3_1 bottom plate. Once the match passed, Magic's full DRC in the layout script reported capm.11 and met4.5b errors along the new wires.

## Causes
- The kit's MIM generator brings each cap's bottom plate up to a met4 strip along the cap's right side. The first FP run went in met4 along Cc's lower edge to Cc's top plate and crossed Cc's own bottom-plate strip there, which is VDD in half_p, so FP and VDD became one net.
- capm.11: no met3 of another net may come within 1.34 um of a MIM; the XP pad and the first FP tab were drawn in met3 about 1 um from the caps.
- met4.5b: beside a wide met4 plate a met4 wire needs 0.4 um; the XP run above Cc was drawn 0.3 um from Cc's bottom-plate strip.

## Fix
FP now leaves the Miller cap by a met3 tab on its left side, goes up to met4 there, down the gap between Cc and the assist cap, under Cc's bottom edge, and up into Cc's top plate 3.5 to 4.5 um from its right edge, clear of the bottom-plate strip. XP runs in met4 0.65 um above Cc to the cell's left edge and drops to the x2 track through a via stack at x = 0.8 um, 1.4 um or more from any MIM. After the change Magic's full DRC reports no error in either cell, and `signoff run signoff/core.toml --only drc,lvs,pex -j 2` passes DRC, LVS and PEX for both cells, with the areas unchanged (half_n 12534 um², half_p 13196 um²).
