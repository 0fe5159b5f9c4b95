ragexc core: bandwidth of the drawn output branch from each mirror input to the load
* The branch's biases and quiescent currents come from the bias and input blocks as
* in ragexc_core; the test path is left out, and XIN sees the Norton source instead.
.include $ROOT/cells/bias.spice
.include $ROOT/cells/input_ab.spice
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/load.inc

Xbias iref 0 vbn vbp vbpc xin itest_ref vdd 0 bias
Xinput xin xn xp vmid vbn iref vbp vbpc vdd 0 input_ab
Xhalf_n out xn fn fn g_n g_n vbn iref vbp vbpc vdd 0 half_n
Xhalf_p out xp fp fp g_p g_p vbn iref vbp vbpc vdd 0 half_p
Rtest_ref itest_ref vmid 500
Rnorton xin vmid 1meg
Cnorton xin vmid 2p
CW_OUT out 0 0.3p

* small-signal current into each mirror input in turn
Ixn 0 xn dc 0 ac 0
Ixp 0 xp dc 0 ac 0

.control
set num_threads=1

* N half
alter Ixn acmag = 1
ac dec 40 1k 1g
let gain_db = db(i(vload))
meas ac low_n_db find gain_db at=1k
let edge_db = low_n_db - 3
meas ac f3db_n when gain_db=$&edge_db fall=1
set bw_n = $&f3db_n
set low_n = $&low_n_db
alter Ixn acmag = 0

* P half
alter Ixp acmag = 1
ac dec 40 1k 1g
let gain_db = db(i(vload))
meas ac low_p_db find gain_db at=1k
let edge_db = low_p_db - 3
meas ac f3db_p when gain_db=$&edge_db fall=1
set bw_p = $&f3db_p
set low_p = $&low_p_db

let gain_n = 10^($low_n/20)
let gain_p = 10^($low_p/20)
let bw_n_mhz = $bw_n/1e6
let bw_p_mhz = $bw_p/1e6
let halves = vector(2)
let halves[0] = bw_n_mhz
let halves[1] = bw_p_mhz
let bw_mhz = vecmin(halves)
print gain_n gain_p bw_n_mhz bw_p_mhz bw_mhz
.endc
.end
