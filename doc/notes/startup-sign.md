# startup bench: the pfet's drain current has the opposite sign

## What failed
The first startup bench reported M12 outside its band for the whole run at tt (startup bench, schematic, before the first commit), with a healthy stage.

## Cause
ngspice reports a pfet's drain current as negative, and the bench formed M12's relative error against a reference taken with the wrong sign.

## Fix
The bench takes abs() of M12's summed current, both for the operating-point reference and in the transient, before the band is formed, and checks that each reference lies between 30 and 300 uA so that a dead stage cannot pass (review case C4).
