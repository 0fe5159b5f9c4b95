ragexc thd: 10 kHz sine at 8 mA and 4 mA peak into 50 ohm
.include $ROOT/cells/ragexc_core.spice
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/core_normal.inc
.include $ROOT/benches/include/norton.inc
.include $ROOT/benches/include/load.inc
Iin 0 in dc 0 sin(0 0.8m 10k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* one settling period and two captured, 2000 points a period
tran 50n 300u 0 50n
wrdata thd_8ma.txt i(vload)

* How long each idle half's follower gate stays within 50 mV of its rail once the
* input has passed its peak (positive peak at 125 us for the N gate, negative at
* 175 us for the P gate). A gate off its rail at the peak reads 0; one that never
* leaves it within the next half period reads the whole 50 us.
let supply = v(vdd)
let gate_n_rail = v(xdut.g_n) - (supply[0] - 0.05)
let gate_p_rail = 0.05 - v(xdut.g_p)
meas tran gate_n_at_peak find gate_n_rail at=125u
meas tran gate_p_at_peak find gate_p_rail at=175u
let gate_n_rail_us = 0
let gate_p_rail_us = 0
if gate_n_at_peak > 0
  let gate_n_rail_us = 50
  meas tran gate_n_leaves when gate_n_rail=0 fall=1 td=125u
  if gate_n_leaves > 125u & gate_n_leaves < 175u
    let gate_n_rail_us = (gate_n_leaves - 125u)*1e6
  end
end
if gate_p_at_peak > 0
  let gate_p_rail_us = 50
  meas tran gate_p_leaves when gate_p_rail=0 fall=1 td=175u
  if gate_p_leaves > 175u & gate_p_leaves < 225u
    let gate_p_rail_us = (gate_p_leaves - 175u)*1e6
  end
end
print gate_n_rail_us gate_p_rail_us

alter @Iin[sin] = [ 0 0.4m 10k ]
tran 50n 300u 0 50n
wrdata thd_4ma.txt i(vload)
.endc
.end
