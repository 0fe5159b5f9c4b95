ragexc model fit: transfer of the core by a slow input ramp
.include ${header}
.include ${netlist}
.include ${root}/cells/ragexc_core.spice
.include ${root}/benches/include/supplies.inc
.include ${root}/benches/include/core_normal.inc
.include ${root}/benches/include/norton.inc
.include ${root}/benches/include/load.inc

* A ramp stands in for a DC sweep, because every point of a DC sweep of this core
* falls back on gmin stepping (about 0.4 s a point). The output lags the ramp by the
* pole's time constant (about 1 uA at 17 mA/ms), and the fit adds that back.
Iin 0 in_source dc 0 pwl(0 0 20u 0 270u -0.85m 1.27m 0.85m)
Vsense in_source in 0

* M14 and M12 read through copies of their ten output units, each driven with the
* mirror gate and OUT through voltage-controlled sources, so the copies load nothing
Bgn gn_copy 0 v=v(xdut.fn)
Bout_n out_n 0 v=v(out)
Vcopy_n out_n d_n 0
XCN1 d_n gn_copy 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XCN2 d_n gn_copy 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XCN3 d_n gn_copy 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XCN4 d_n gn_copy 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XCN5 d_n gn_copy 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XCN6 d_n gn_copy 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XCN7 d_n gn_copy 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XCN8 d_n gn_copy 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XCN9 d_n gn_copy 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XCN10 d_n gn_copy 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
Bgp gp_copy 0 v=v(xdut.fp)
Bout_p out_p 0 v=v(out)
Vcopy_p d_p out_p 0
XCP1 d_p gp_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XCP2 d_p gp_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XCP3 d_p gp_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XCP4 d_p gp_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XCP5 d_p gp_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XCP6 d_p gp_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XCP7 d_p gp_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XCP8 d_p gp_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XCP9 d_p gp_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XCP10 d_p gp_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1u 1.27m 0 1u
let v_out = v(out) - v(vmid)
let v_xin = v(xdut.xin) - v(vmid)
let v_in = v(in) - v(vmid)
wrdata transfer.txt i(vsense) i(vload) v_out v_xin v_in i(vcopy_n) i(vcopy_p)
.endc
.end
