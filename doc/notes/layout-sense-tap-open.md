# half_n layout: the Kelvin sense riser stopped short of its drain column

## What failed
`signoff extract signoff/core.toml half_n` reported "in the layout, port OUT lacks 1 nfet_01v8_lvt body, 1 nfet_01v8_lvt gate, 1 nfet_01v8_lvt source/drain; unmatched nets of the layout: well@(53.17,15.96)", which is LSN's source and body and MFA2's gate on a net of their own.

## Cause
The sense riser started at the top of the mirror's straps (y = 10.7 um), while the met2 strip of the drain column it taps ends at that column's via1 tile (y = 9.63 um). The mirror input's drains did not have this gap because their strips are drawn up to the join above the gate bar.

## Fix
The riser now starts 0.3 um inside the column's met2 strip. After the change the match passed.
