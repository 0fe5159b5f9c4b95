# half_n layout: band C drops met the assist drain risers in channel 2

## What failed
The first complete drawing of half_n failed the match (`signoff extract signoff/core.toml half_n`): "pfet_01v8_lvt: 8 in the layout, 9 in the schematic (parallel ones as one) ... in the layout, port AN also has 1 nfet_01v8 source/drain, 1 nfet_01v8_lvt source/drain, 3 pfet_01v8_lvt gate, 1 pfet_01v8_lvt source/drain".

## Cause
In the extracted netlist AN, fa1 and VGA were one net, so MFL1 and MFL2 became parallel. A list of every met2 riser printed by the layout script showed two pairs of risers in one column: MA1's gate drop to VGA at x = 83.59 um over MFA1a's drain riser to fa1 at x = 83.40 um, and MA1R's drop to VGA at x = 86.77 um over MFA2's drain riser to AN at x = 86.67 um. Band B risers run up to their track and band C drops run down to theirs, and fa1 and AN were near the top of channel 2, so each pair overlapped over the tracks between VGA and fa1 or AN.

## Fix
Channel 2 now starts with fa1 and AN, so the assist pair's drain risers end below every track that the fold and replica drop to. The layout script also checks every pair of risers of different nets and stops the build when two share a column where their spans overlap, because the loop devices' sizes move the columns. After the change the match passed.
