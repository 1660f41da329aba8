* 6T cell of ideal switches for hand calculations
* Each device is a conductance g0 switched by a logistic function of its
* gate voltage around vm, with slope k per volt. The left inverter (driving
* Q) trips at 0.5 V and the right one at 0.45 V, so at 1.2 V the hold lobes
* are 0.5 V (Q = 1) and 0.45 V (Q = 0). The pull-downs conduct ten times
* and the access devices twice as much as the pull-ups.

.subckt ideal_nmos d g s b vm=0.6 g0=1m k=5e4
bchannel d s i = g0*(v(d)-v(s))/(1+exp(max(-80, min(80, -k*(v(g)-vm)))))
.ends ideal_nmos

.subckt ideal_pmos d g s b vm=0.6 g0=1m k=5e4
bchannel s d i = g0*(v(s)-v(d))/(1+exp(max(-80, min(80, k*(v(g)-vm)))))
.ends ideal_pmos

.subckt ideal_cell BL BLB WL VDD VSS
XPL Q QB VDD VDD ideal_pmos vm=0.5 g0=1m
XNL Q QB VSS VSS ideal_nmos vm=0.5 g0=10m
XAL BL WL Q VSS ideal_nmos vm=0.6 g0=2m
XPR QB Q VDD VDD ideal_pmos vm=0.45 g0=1m
XNR QB Q VSS VSS ideal_nmos vm=0.45 g0=10m
XAR BLB WL QB VSS ideal_nmos vm=0.6 g0=2m
.ends ideal_cell
