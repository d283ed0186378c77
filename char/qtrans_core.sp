* -----------------------------------------------------------------------------
* qtrans_core.sp   bridge core of the power leaves' stripes
* -----------------------------------------------------------------------------

* Each device is one 400 um stripe of the leaves, m of them in parallel. The
* drain and source areas and perimeters are those that extraction gives a
* stripe.
.param edge = 0.2n
.param t0   = 2n

.subckt core tx1 tx2 nt2 vdd np=2 nn=2
XP1 tx1 tx2 vdd vdd sg13_hv_pmos w=400u l=0.40u ng=1 ad=144p pd=400.72u as=312p ps=400.72u m={np}
XP2 tx2 tx1 vdd vdd sg13_hv_pmos w=400u l=0.40u ng=1 ad=144p pd=400.72u as=312p ps=400.72u m={np}
XN1 tx1 0 0 0 sg13_hv_nmos w=400u l=0.45u ng=1 ad=144p pd=400.72u as=312p ps=400.72u m={nn}
XN2 tx2 nt2 0 0 sg13_hv_nmos w=400u l=0.45u ng=1 ad=144p pd=400.72u as=312p ps=400.72u m={nn}
.ends core
