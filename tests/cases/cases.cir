* ragexc_measure known-answer records
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* the B-source currents are only as exact as Newton's tolerance, so it is tightened
option reltol=1e-7 abstol=1e-15 vntol=1e-12

tran 1u 300u 0 2u
wrdata sine_h2h3.txt i(vload)

dc vforce 0 1.8 0.05
wrdata rout_sweep.txt i(vminhigh) i(vminlow)

dc iin -1m 1m 0.05m
wrdata gain_sweep.txt i(vpos) i(vneg)
.endc

* 8 mA sine with h2 = 0.005 and h3 = 0.0025 of 8 mA
vsine in 0 sin(0 1 10k)
bload nl 0 i=8m*(v(in)+0.01*v(in)*v(in)+0.01*v(in)*v(in)*v(in))
vload nl 0 0

* I = G*(V-0.9) +- 0.1*G*(V-0.9)^2 with G = 1/800k
vforce f 0 0
bminhigh nh 0 i=1.25u*(v(f)-0.9)+0.125u*(v(f)-0.9)*(v(f)-0.9)
vminhigh nh 0 0
bminlow nw 0 i=1.25u*(v(f)-0.9)-0.125u*(v(f)-0.9)*(v(f)-0.9)
vminlow nw 0 0

* 10.2 A/A with a 3 uA offset, once in each sign
iin 0 g 0
vsense g 0 0
bpos 0 np i=10.2*i(vsense)+3u
vpos np 0 0
bneg nn 0 i=10.2*i(vsense)+3u
vneg nn 0 0
.end
