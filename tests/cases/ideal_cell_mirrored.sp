* The ideal cell with its trip points swapped: the left inverter (driving Q)
* trips at 0.45 V and the right one at 0.5 V, so the smaller hold lobe and
* the harder write change sides.

.subckt ideal_nmos d g s b vm=0.6 g0=1m k=5e4
bchannel d s i = g0*(v(d)-v(s))/(1+exp(max(-80, min(80, -k*(v(g)-vm)))))
.ends ideal_nmos

.subckt ideal_pmos d g s b vm=0.6 g0=1m k=5e4
bchannel s d i = g0*(v(s)-v(d))/(1+exp(max(-80, min(80, k*(v(g)-vm)))))
.ends ideal_pmos

.subckt ideal_cell_mirrored BL BLB WL VDD VSS
XPL Q QB VDD VDD ideal_pmos vm=0.45 g0=1m
XNL Q QB VSS VSS ideal_nmos vm=0.45 g0=10m
XAL BL WL Q VSS ideal_nmos vm=0.6 g0=2m
XPR QB Q VDD VDD ideal_pmos vm=0.5 g0=1m
XNR QB Q VSS VSS ideal_nmos vm=0.5 g0=10m
XAR BLB WL QB VSS ideal_nmos vm=0.6 g0=2m
.ends ideal_cell_mirrored
