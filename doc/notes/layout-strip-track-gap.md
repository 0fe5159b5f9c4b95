# Layout script: a gap between a tap strip's met1 and its track extension

## What failed
The first full drawing of half_n gave, among others, 78 errors of met1.2 (met1 spacing below 0.14 um) in Magic's full DRC, all at the ends of tap strips, the first at x = 13.42 to 13.64 um at the top VDD strip of the pfet tier.

## Cause
A tap strip's met1 stops 0.06 um inside the strip's ends (the tap procedure), while the track procedure draws the strip's extension to the spine from the strip's end. The extension and the strip's met1 were 0.06 um apart and never touched. Every strip whose track runs past its end does this, so half_p's strips can show it as well.

## Fix
half_n draws its strips through its own strip_n, which adds 0.2 um of met1 at each end of the strip over the full height of its met1, so that the extension meets it. The shared procedures are unchanged.
