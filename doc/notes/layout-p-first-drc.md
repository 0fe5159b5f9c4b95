# half_p layout: well spacing, latch-up taps and a drain column pair on the first drawing

## What failed
The first drawing of half_p (Magic's full DRC in the layout script) gave 15 errors: 3 of nwell.2a (n-well spacing below 1.27 um, first at x = 28.9 um), 6 of LU.3 (p-diffusion more than 15 um from an n-tap, first at x = 45.9 um) and 18 of met2.2 (first at x = 110.07 um, y = 33.74 um).

## Causes
- nwell.2a: band B's n-well (bias stacks and assist pair, tied to VDD) ended 0.7 um from the isolated wells of MB2 and LSP, which need 1.27 um. In half_n the same spot holds only the deep n-well's ring, so the rule never showed there.
- LU.3: MB2 and LSP are 18 fingers of 1.5 um, 32.5 um of diffusion each, and their wells had taps only in the columns at both ends, so the middle fingers sat about 16 um from a tap.
- met2.2: MFB2's drain riser and a drop from band C to AN (by its position, the pull-down MFPD's drain) landed on the AN track 0.3 um apart, so their via pads were 0.02 um apart. The riser check of the layout script only looked at risers of different nets.

## Fixes
- Band B's wells and rail taps stop 1.5 um and 1.8 um short of the isolated block.
- Each follower and shifter has a tap strip under it, inside its own well and joined to its side tap columns, in both halves.
- The assist loads are placed over their pair devices with drain column on drain column, so the two risers of fa1 and of AN are one column each. The other band C devices fill the band around the loads, and the riser check now also stops on two risers of one net that end on one track less than a via apart.

After these changes Magic's full DRC reports no error in either cell, and `signoff run signoff/core.toml --only drc,lvs,pex` passes DRC for both.
