# half_p layout: the assist cap's top plate was shorted to its bottom plate

## What failed
`signoff extract signoff/core.toml half_p` reported "cap_mim_m3_1: 1 in the layout, 2 in the schematic ... in the layout, port VSS lacks 1 cap_mim_m3_1 bottom plate and also has 1 res_high_po end; unmatched nets of the schematic: anz". Magic's DRC showed nothing, because the two metals merged.

## Cause
The assist cap's bottom plate (VSS in half_p) ran up to the top rail in a met3 strip over the cap's right 4 um (x = 126.7 to 130.7 um). In half_p the band is wider than in half_n, so RAZ landed at x = 127.2 um, and the met3 island that takes the cap's top plate (anz) down to RAZ overlapped that strip.

## Fix
The bottom plate now reaches the top rail over the cap's left 4 um, which is 1.5 um from Cc's plate and far from the resistors, which always sit at the right end of band C. After the change the match passed for both cells.
