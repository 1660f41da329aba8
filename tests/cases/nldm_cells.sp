* Cells of ideal parts for hand calculations of the arc and leakage decks
* A switch is a conductance g0 turned on by a logistic function of its gate
* around vm = 0.6 V (half of 1.2 V), with slope k per volt, so it flips at
* the 50% point of the input. Leakage goes through plain resistors of
* terohm size.

.subckt nldm_switch a b g s vm=0.6 g0=1m k=5e4
bchannel a b i = g0*(v(a)-v(b))/(1+exp(max(-80, min(80, -k*(v(g, s)-vm)))))
.ends nldm_switch

.subckt nldm_switch_low a b g s vm=0.6 g0=1m k=5e4
bchannel a b i = g0*(v(a)-v(b))/(1+exp(max(-80, min(80, k*(v(g, s)-vm)))))
.ends nldm_switch_low

* Y = !A, rise through 2 kohm, fall through 1 kohm, 5 fF on Y, 3 fF on A.
* Leakage is 1.2^2 / 1T = 1.44 pW with A low and 1.2^2 / 2T + 1.2^2 / 10T
* = 0.864 pW with A high.
.subckt nldm_switch_inverter Y A VDD VSS
xup VDD Y A VSS nldm_switch_low g0=0.5m
xdown Y VSS A VSS nldm_switch g0=1m
cinternal Y VSS 5f
cinput A VSS 3f
rup VDD Y 2e12
rdown Y VSS 1e12
rgate A VSS 10e12
.ends nldm_switch_inverter

* Y = !(A*B), rise through 2 kohm per input, fall through 1 kohm per input
* in series, 5 fF on Y. Leakage is 1.44 pW with Y high, 0.72 pW with Y low,
* plus 0.144 pW with A high and 0.072 pW with B high, and 0.00144 pW more
* with A high and B low, when the middle node is at VDD.
.subckt nldm_switch_nand2 Y A B VDD VSS
xupa VDD Y A VSS nldm_switch_low g0=0.5m
xupb VDD Y B VSS nldm_switch_low g0=0.5m
xdowna Y middle A VSS nldm_switch g0=1m
xdownb middle VSS B VSS nldm_switch g0=1m
cinternal Y VSS 5f
rmiddle middle VSS 1e15
cinput A VSS 3f
rup VDD Y 2e12
rdown Y VSS 1e12
rgatea A VSS 10e12
rgateb B VSS 20e12
.ends nldm_switch_nand2

* Y follows A 50 ps late when it rises and 20 ps late when it falls: the
* lower of two copies of A behind matched lines. 2 fF on A.
.subckt nldm_delay_buffer Y A VDD VSS
ecopy copy VSS A VSS 1
tshort copy VSS short VSS z0=50 td=20p
rshort short VSS 50
tlong copy VSS long VSS z0=50 td=50p
rlong long VSS 50
bout Y VSS v = min(v(short), v(long))
cinput A VSS 2f
.ends nldm_delay_buffer

* Y = 0.98 A, so it never comes within 1% of VDD
.subckt nldm_short_buffer Y A VDD VSS
eout Y VSS A VSS 0.98
cinput A VSS 2f
.ends nldm_short_buffer
