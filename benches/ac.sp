ragexc ac: small-signal current gain and its -3 dB bandwidth at quiescent
.include $ROOT/cells/ragexc_core.spice
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/core_normal.inc
.include $ROOT/benches/include/norton.inc
.include $ROOT/benches/include/load.inc
Iin 0 in dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 40 1k 1g
let gain_db = db(i(vload))
let phase_deg = 180/pi*cph(i(vload))
wrdata ac.txt gain_db phase_deg
meas ac gain_low_db find gain_db at=1k
let edge_db = gain_low_db - 3
meas ac f3db when gain_db=$&edge_db fall=1
let bw_mhz = f3db/1e6
let gain_low = 10^(gain_low_db/20)
print gain_low bw_mhz
.endc
.end
