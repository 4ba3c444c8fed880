* ============================================================================
* sel_edges.sp    Select edges at known lags behind their phases
* ============================================================================
.param lag1=3n lag2=7n swing=1.2

* ck1 phase in p1, ck2 phase in p2, 4 us period, 0.1 ns edges
vp1   p1    0  pulse(0 1.2 2.01u 0.1n 0.1n 1.98u 4u)
vp2   p2    0  pulse(0 1.2 0.01u 0.1n 0.1n 1.98u 4u)
vp3   p3    0  0
vp4   p4    0  0

* each select line toggles once a period, lag after the end of its phase
vs1   sel1  0  pulse(0 {swing} {3.99u + lag1} 0.1n 0.1n 3.9999u 8u)
vs2   sel2  0  pulse(0 {swing} {1.99u + lag2} 0.1n 0.1n 3.9999u 8u)

.control
tran 1n 25u 0 1n
let h = 0.6
source CONTROL_SCRIPT
.endc
.end
