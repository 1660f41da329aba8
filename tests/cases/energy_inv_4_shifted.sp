* sg13g2_inv_4 of the kit with the 50:50 end-of-life shifts as gate sources (PMOS 68.57 mV, NMOS 33.75 mV)
.subckt energy_shifted_pmos d g s b
vshift gi g dc 0.06857
xdevice d gi s b sg13_lv_pmos w=4.48u l=130.00n ng=4 ad=8.512e-13 as=1.187e-12 pd=6e-06 ps=8.84e-06 m=1
.ends energy_shifted_pmos
.subckt energy_shifted_nmos d g s b
vshift g gi dc 0.03375
xdevice d gi s b sg13_lv_nmos w=2.96u l=130.00n ng=4 ad=5.624e-13 as=7.844e-13 pd=4.48e-06 ps=6.56e-06 m=1
.ends energy_shifted_nmos
.subckt sg13g2_inv_4 y a vdd vss
xp0 y a vdd vdd energy_shifted_pmos
xn0 y a vss vss energy_shifted_nmos
.ends sg13g2_inv_4
