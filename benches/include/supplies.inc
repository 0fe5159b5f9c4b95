* supplies, mid-supply return and the 10 uA reference
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Iref vdd iref 10u
