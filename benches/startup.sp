ragexc startup: supply ramp from 0 to the corner value in 10 us
.include $ROOT/cells/ragexc_core.spice
.include $ROOT/cells/ragexc.spice
.include $ROOT/build/logic/ragexc_ctrl.spice
.include $ROOT/benches/include/ragexc_pins.inc
.include $ROOT/benches/include/norton.inc
.include $ROOT/benches/include/load.inc
Iin 0 in dc 0

* supplies and reference ramp together; DC values serve the reference operating point
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vmid vmid 0 dc {vdd/2} pwl(0 0 10u {vdd/2})
Iref vdd iref dc 10u pwl(0 0 10u 10u)

* reset held through the ramp, released at 12 us; no clock
Vtest_i test_i_s 0 0
Vtest_o test_o_s 0 0
Vrst_n rst_n_s 0 dc 0 pwl(0 0 12u 0 12.001u {vdd})
Vclk clk_s 0 0

* M14 and M12 read through copies of their ten output units, each driven with the
* mirror gate and OUT of the IP through voltage-controlled sources, so the copies load
* nothing. The drawn cells' device names are the extractor's, so the bench cannot name
* the devices themselves. Ten instances each, as the cells repeat their units.
Bgn14 gn14 0 v=v(xdut.xcore.fn)
Bout14 out14 0 v=v(out)
Vprobe14 out14 d14 0
XP14a d14 gn14 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XP14b d14 gn14 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XP14c d14 gn14 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XP14d d14 gn14 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XP14e d14 gn14 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XP14f d14 gn14 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XP14g d14 gn14 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XP14h d14 gn14 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XP14i d14 gn14 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XP14j d14 gn14 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
Bgp12 gp12 0 v=v(xdut.xcore.fp)
Bout12 out12 0 v=v(out)
Vprobe12 d12 out12 0
XP12a d12 gp12 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XP12b d12 gp12 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XP12c d12 gp12 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XP12d d12 gp12 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XP12e d12 gp12 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XP12f d12 gp12 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XP12g d12 gp12 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XP12h d12 gp12 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XP12i d12 gp12 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XP12j d12 gp12 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24

* The replicas LS_N and LS_P read the same way, through copies driven with the shared
* follower gate, OUT and the replica fold's node, so a dead replica loop shows.
Bglsn glsn 0 v=v(xdut.xcore.g_n)
Bslsn slsn 0 v=v(out)
Bdlsn dlsn_s 0 v=v(xdut.xcore.xhalf_n.dn_replica)
Vprobelsn dlsn_s dlsn 0
XPLSNa dlsn glsn slsn slsn sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XPLSNb dlsn glsn slsn slsn sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XPLSNc dlsn glsn slsn slsn sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XPLSNd dlsn glsn slsn slsn sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XPLSNe dlsn glsn slsn slsn sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XPLSNf dlsn glsn slsn slsn sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XPLSNg dlsn glsn slsn slsn sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XPLSNh dlsn glsn slsn slsn sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XPLSNi dlsn glsn slsn slsn sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XPLSNj dlsn glsn slsn slsn sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XPLSNk dlsn glsn slsn slsn sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XPLSNl dlsn glsn slsn slsn sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XPLSNm dlsn glsn slsn slsn sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XPLSNn dlsn glsn slsn slsn sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XPLSNo dlsn glsn slsn slsn sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XPLSNp dlsn glsn slsn slsn sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XPLSNq dlsn glsn slsn slsn sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XPLSNr dlsn glsn slsn slsn sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
Bglsp glsp 0 v=v(xdut.xcore.g_p)
Bslsp slsp 0 v=v(out)
Bdlsp dlsp_s 0 v=v(xdut.xcore.xhalf_p.dp_replica)
Vprobelsp dlsp dlsp_s 0
XPLSP1 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP2 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP3 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP4 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP5 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP6 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP7 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP8 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP9 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP10 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP11 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP12 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP13 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP14 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP15 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP16 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP17 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP18 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP19 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP20 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP21 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP22 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP23 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP24 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP25 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP26 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP27 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP28 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP29 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP30 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP31 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP32 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP33 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP34 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP35 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP36 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP37 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP38 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP39 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XPLSP40 dlsp glsp slsp slsp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24

.control
set num_threads=1
save all

* reference: both output devices from a separate operating point at full supply
op
let i14_ref = i(vprobe14)
let i12_ref = i(vprobe12)
let i14_ref_ua = i14_ref*1e6
let i12_ref_ua = i12_ref*1e6
let ils_n_ref_ua = i(vprobelsn)*1e6
let ils_p_ref_ua = i(vprobelsp)*1e6
print i14_ref_ua i12_ref_ua ils_n_ref_ua ils_p_ref_ua
set ils_n_ref = "$&ils_n_ref_ua"
set ils_p_ref = "$&ils_p_ref_ua"
set i14_ref = "$&i14_ref"
set i12_ref = "$&i12_ref"

* ramp, then the last time each current leaves its 1% band
tran 10n 50u 0 20n
let i14 = i(vprobe14)
let i12 = i(vprobe12)
let error14 = abs(i14 - $i14_ref)/$i14_ref
let error12 = abs(i12 - $i12_ref)/$i12_ref
meas tran settle14 when error14=0.01 cross=last
meas tran settle12 when error12=0.01 cross=last
meas tran error14_end find error14 at=50u
meas tran error12_end find error12 at=50u
* A current already inside its band when VDD arrives counts as settled at once.
let settle_us = max((max(settle14, settle12) - 10u)*1e6, 0)

* A stage that is dead, or still outside its band at the end, has not started.
if $i14_ref < 30u | $i14_ref > 300u | $i12_ref < 30u | $i12_ref > 300u
  echo "startup: reference current of M14 or M12 outside 30 to 300 uA, the stage is not alive"
  let settle_us = 1e6
end
if $ils_n_ref < 1.5 | $ils_n_ref > 15 | $ils_p_ref < 1.5 | $ils_p_ref > 15
  echo "startup: reference current of LS_N or LS_P outside 1.5 to 15 uA, a replica loop is not alive"
  let settle_us = 1e6
end
if error14_end > 0.01 | error12_end > 0.01
  echo "startup: M14 or M12 still outside its 1% band at 50 us"
  let settle_us = 1e6
end
print settle_us
.endc
.end
