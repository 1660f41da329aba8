* ember-margin bit-cell stability: sram6t at ss, shift set fresh
.include "/work/main/build/bitcell/ss/sram6t/fresh/header.sp"
.include "/work/main/cells/sram6t.sp"
.include "templates.sp"
.include "shifts.sp"
.param vsup=1.08 nsq=1 nsw=1 block=1

vsup vdd 0 {vsup}

.if (block == 1)
* noise sources in series with the inverter inputs (hold)
vn vn 0 0
xnh vdd vdd 0 vdd 0 nh_q nh_qb nh_qi nh_qbi sram6t_ns
enh1 nh_qbi nh_qb vn 0 1
enh2 nh_qi nh_q vn 0 -1
.nodeset v(nh_q)={nsq*vsup} v(nh_qb)={(1-nsq)*vsup}
.endif

.if (block == 2)
* noise sources in series with the inverter inputs (read)
vn vn 0 0
xnr vdd vdd vdd vdd 0 nr_q nr_qb nr_qi nr_qbi sram6t_ns
enr1 nr_qbi nr_qb vn 0 1
enr2 nr_qi nr_q vn 0 -1
.nodeset v(nr_q)={nsq*vsup} v(nr_qb)={(1-nsq)*vsup}
.endif

.if (block == 3)
* write: one bit line swept, the cell closed
vwbl wbl 0 {vsup}
vwblb wblb 0 {vsup}
xw wbl wblb vdd vdd 0 sram6t_dvt
.nodeset v(xw.q)={nsw*vsup} v(xw.qb)={(1-nsw)*vsup}
.endif

.if (block == 4)
* butterfly halves, each closed through u = (Q - QB)/sqrt2
vu u 0 0
xlh_a vdd vdd 0 vdd 0 lh_xa lh_ya sram6t_half_q
blh_a lh_xa 0 v=v(lh_ya)-1.4142135624*v(u)
xlh_b vdd vdd 0 vdd 0 lh_tb lh_gb sram6t_half_qb
blh_b lh_tb 0 v=v(lh_gb)+1.4142135624*v(u)
blh_d lh_d 0 v=(v(lh_xa)+v(lh_ya)-v(lh_gb)-v(lh_tb))/2
xlr_a vdd vdd vdd vdd 0 lr_xa lr_ya sram6t_half_q
blr_a lr_xa 0 v=v(lr_ya)-1.4142135624*v(u)
xlr_b vdd vdd vdd vdd 0 lr_tb lr_gb sram6t_half_qb
blr_b lr_tb 0 v=v(lr_gb)+1.4142135624*v(u)
blr_d lr_d 0 v=(v(lr_xa)+v(lr_ya)-v(lr_gb)-v(lr_tb))/2
.endif

.if (block == 5)
* butterfly halves, each closed through u = (Q - QB)/sqrt2
vu u 0 0
vlwbl lwbl 0 {vsup}
vlwblb lwblb 0 {vsup}
xlw_a lwbl lwblb vdd vdd 0 lw_xa lw_ya sram6t_half_q
blw_a lw_xa 0 v=v(lw_ya)-1.4142135624*v(u)
xlw_b lwbl lwblb vdd vdd 0 lw_tb lw_gb sram6t_half_qb
blw_b lw_tb 0 v=v(lw_gb)+1.4142135624*v(u)
blw_d lw_d 0 v=(v(lw_xa)+v(lw_ya)-v(lw_gb)-v(lw_tb))/2
.endif

.control
set noaskquit
* supply 1.08 V
alterparam vsup=1.08
alterparam block=1
alterparam nsq=1
reset
dc vn -1.08 1.08 0.01
let npts = length(v(nh_q))
echo "EMBER v0_ns_hold_up_points $&npts"
meas dc v0_ns_hold_q1_c when v(nh_q)=0.54 fall=1
echo "EMBER v0_ns_hold_q1_coarse $&v0_ns_hold_q1_c"
set v0_ns_hold_q1_c = "$&v0_ns_hold_q1_c"
dc vn 1.08 -1.08 -0.01
let npts = length(v(nh_q))
echo "EMBER v0_ns_hold_down_points $&npts"
meas dc v0_ns_hold_q0_c when v(nh_q)=0.54 rise=1
echo "EMBER v0_ns_hold_q0_coarse $&v0_ns_hold_q0_c"
set v0_ns_hold_q0_c = "$&v0_ns_hold_q0_c"
let lo = $v0_ns_hold_q1_c - 0.01
let hi = $v0_ns_hold_q1_c + 0.01
dc vn $&lo $&hi 0.0005
let npts = length(v(nh_q))
echo "EMBER v0_ns_hold_q1_fine_points $&npts"
let first = v(nh_q)[0]
echo "EMBER v0_ns_hold_q1_start $&first"
meas dc v0_ns_hold_q1 when v(nh_q)=0.54 fall=1
echo "EMBER v0_ns_hold_q1 $&v0_ns_hold_q1"
set v0_ns_hold_q1 = "$&v0_ns_hold_q1"
alterparam nsq=0
reset
let lo = $v0_ns_hold_q0_c - -0.01
let hi = $v0_ns_hold_q0_c + -0.01
dc vn $&lo $&hi -0.0005
let npts = length(v(nh_q))
echo "EMBER v0_ns_hold_q0_fine_points $&npts"
let first = v(nh_q)[0]
echo "EMBER v0_ns_hold_q0_start $&first"
meas dc v0_ns_hold_q0 when v(nh_q)=0.54 rise=1
echo "EMBER v0_ns_hold_q0 $&v0_ns_hold_q0"
set v0_ns_hold_q0 = "$&v0_ns_hold_q0"
alterparam block=2
alterparam nsq=1
reset
dc vn -1.08 1.08 0.01
let npts = length(v(nr_q))
echo "EMBER v0_ns_read_up_points $&npts"
meas dc v0_ns_read_q1_c when v(nr_q)=0.54 fall=1
echo "EMBER v0_ns_read_q1_coarse $&v0_ns_read_q1_c"
set v0_ns_read_q1_c = "$&v0_ns_read_q1_c"
dc vn 1.08 -1.08 -0.01
let npts = length(v(nr_q))
echo "EMBER v0_ns_read_down_points $&npts"
meas dc v0_ns_read_q0_c when v(nr_q)=0.54 rise=1
echo "EMBER v0_ns_read_q0_coarse $&v0_ns_read_q0_c"
set v0_ns_read_q0_c = "$&v0_ns_read_q0_c"
let lo = $v0_ns_read_q1_c - 0.01
let hi = $v0_ns_read_q1_c + 0.01
dc vn $&lo $&hi 0.0005
let npts = length(v(nr_q))
echo "EMBER v0_ns_read_q1_fine_points $&npts"
let first = v(nr_q)[0]
echo "EMBER v0_ns_read_q1_start $&first"
meas dc v0_ns_read_q1 when v(nr_q)=0.54 fall=1
echo "EMBER v0_ns_read_q1 $&v0_ns_read_q1"
set v0_ns_read_q1 = "$&v0_ns_read_q1"
alterparam nsq=0
reset
let lo = $v0_ns_read_q0_c - -0.01
let hi = $v0_ns_read_q0_c + -0.01
dc vn $&lo $&hi -0.0005
let npts = length(v(nr_q))
echo "EMBER v0_ns_read_q0_fine_points $&npts"
let first = v(nr_q)[0]
echo "EMBER v0_ns_read_q0_start $&first"
meas dc v0_ns_read_q0 when v(nr_q)=0.54 rise=1
echo "EMBER v0_ns_read_q0 $&v0_ns_read_q0"
set v0_ns_read_q0 = "$&v0_ns_read_q0"
alterparam block=3
alterparam nsw=1
reset
dc vwbl 1.08 -1.08 -0.01
let npts = length(v(xw.q))
echo "EMBER v0_bl_q1_points $&npts"
meas dc v0_bl_wtp_q1_c when v(xw.q)=0.54 fall=1
echo "EMBER v0_bl_wtp_q1_coarse $&v0_bl_wtp_q1_c"
set v0_bl_wtp_q1_c = "$&v0_bl_wtp_q1_c"
let lo = $v0_bl_wtp_q1_c - -0.01
let hi = $v0_bl_wtp_q1_c + -0.01
dc vwbl $&lo $&hi -0.0005
let npts = length(v(xw.q))
echo "EMBER v0_bl_q1_fine_points $&npts"
let first = v(xw.q)[0]
echo "EMBER v0_bl_wtp_q1_start $&first"
meas dc v0_bl_wtp_q1 when v(xw.q)=0.54 fall=1
echo "EMBER v0_bl_wtp_q1 $&v0_bl_wtp_q1"
set v0_bl_wtp_q1 = "$&v0_bl_wtp_q1"
alterparam block=3
alterparam nsw=0
reset
dc vwblb 1.08 -1.08 -0.01
let npts = length(v(xw.qb))
echo "EMBER v0_bl_q0_points $&npts"
meas dc v0_bl_wtp_q0_c when v(xw.qb)=0.54 fall=1
echo "EMBER v0_bl_wtp_q0_coarse $&v0_bl_wtp_q0_c"
set v0_bl_wtp_q0_c = "$&v0_bl_wtp_q0_c"
let lo = $v0_bl_wtp_q0_c - -0.01
let hi = $v0_bl_wtp_q0_c + -0.01
dc vwblb $&lo $&hi -0.0005
let npts = length(v(xw.qb))
echo "EMBER v0_bl_q0_fine_points $&npts"
let first = v(xw.qb)[0]
echo "EMBER v0_bl_wtp_q0_start $&first"
meas dc v0_bl_wtp_q0 when v(xw.qb)=0.54 fall=1
echo "EMBER v0_bl_wtp_q0 $&v0_bl_wtp_q0"
set v0_bl_wtp_q0 = "$&v0_bl_wtp_q0"
alterparam block=4
reset
dc vu -0.813675 0.813675 0.001
let npts = length(v(lh_d))
echo "EMBER v0_sq_points $&npts"
let first = v(lh_d)[0]
let last = v(lh_d)[length(v(lh_d))-1]
echo "EMBER v0_sq_hold_first $&first"
echo "EMBER v0_sq_hold_last $&last"
meas dc v0_sq_hold_zf1 when v(lh_d)=0 fall=1
meas dc v0_sq_hold_zr1 when v(lh_d)=0 rise=1
meas dc v0_sq_hold_zf2 when v(lh_d)=0 fall=2
meas dc v0_sq_hold_q0 min v(lh_d) from=$&v0_sq_hold_zf1 to=$&v0_sq_hold_zr1
meas dc v0_sq_hold_q1 max v(lh_d) from=$&v0_sq_hold_zr1 to=$&v0_sq_hold_zf2
echo "EMBER v0_sq_hold_zf1 $&v0_sq_hold_zf1"
set v0_sq_hold_zf1 = "$&v0_sq_hold_zf1"
echo "EMBER v0_sq_hold_zr1 $&v0_sq_hold_zr1"
set v0_sq_hold_zr1 = "$&v0_sq_hold_zr1"
echo "EMBER v0_sq_hold_zf2 $&v0_sq_hold_zf2"
set v0_sq_hold_zf2 = "$&v0_sq_hold_zf2"
echo "EMBER v0_sq_hold_q0 $&v0_sq_hold_q0"
set v0_sq_hold_q0 = "$&v0_sq_hold_q0"
echo "EMBER v0_sq_hold_q1 $&v0_sq_hold_q1"
set v0_sq_hold_q1 = "$&v0_sq_hold_q1"
let first = v(lr_d)[0]
let last = v(lr_d)[length(v(lr_d))-1]
echo "EMBER v0_sq_read_first $&first"
echo "EMBER v0_sq_read_last $&last"
meas dc v0_sq_read_zf1 when v(lr_d)=0 fall=1
meas dc v0_sq_read_zr1 when v(lr_d)=0 rise=1
meas dc v0_sq_read_zf2 when v(lr_d)=0 fall=2
meas dc v0_sq_read_q0 min v(lr_d) from=$&v0_sq_read_zf1 to=$&v0_sq_read_zr1
meas dc v0_sq_read_q1 max v(lr_d) from=$&v0_sq_read_zr1 to=$&v0_sq_read_zf2
echo "EMBER v0_sq_read_zf1 $&v0_sq_read_zf1"
set v0_sq_read_zf1 = "$&v0_sq_read_zf1"
echo "EMBER v0_sq_read_zr1 $&v0_sq_read_zr1"
set v0_sq_read_zr1 = "$&v0_sq_read_zr1"
echo "EMBER v0_sq_read_zf2 $&v0_sq_read_zf2"
set v0_sq_read_zf2 = "$&v0_sq_read_zf2"
echo "EMBER v0_sq_read_q0 $&v0_sq_read_q0"
set v0_sq_read_q0 = "$&v0_sq_read_q0"
echo "EMBER v0_sq_read_q1 $&v0_sq_read_q1"
set v0_sq_read_q1 = "$&v0_sq_read_q1"
alterparam block=5
reset
alter vlwblb dc = 1.08
let anchor = $v0_bl_wtp_q1 + 0.016
alter vlwbl dc = $&anchor
dc vu -0.813675 0.813675 0.002
let npts = length(v(lw_d))
echo "EMBER v0_sq_write_q1_points $&npts"
let first = v(lw_d)[0]
let last = v(lw_d)[length(v(lw_d))-1]
echo "EMBER v0_sq_write_q1_first $&first"
echo "EMBER v0_sq_write_q1_last $&last"
meas dc v0_sq_write_q1_zf1 when v(lw_d)=0 fall=1
meas dc v0_sq_write_q1_zr1 when v(lw_d)=0 rise=1
meas dc v0_sq_write_q1_zf2 when v(lw_d)=0 fall=2
meas dc v0_sq_write_q1_q0 min v(lw_d) from=$&v0_sq_write_q1_zf1 to=$&v0_sq_write_q1_zr1
meas dc v0_sq_write_q1_q1 max v(lw_d) from=$&v0_sq_write_q1_zr1 to=$&v0_sq_write_q1_zf2
echo "EMBER v0_sq_write_q1_zf1 $&v0_sq_write_q1_zf1"
set v0_sq_write_q1_zf1 = "$&v0_sq_write_q1_zf1"
echo "EMBER v0_sq_write_q1_zr1 $&v0_sq_write_q1_zr1"
set v0_sq_write_q1_zr1 = "$&v0_sq_write_q1_zr1"
echo "EMBER v0_sq_write_q1_zf2 $&v0_sq_write_q1_zf2"
set v0_sq_write_q1_zf2 = "$&v0_sq_write_q1_zf2"
echo "EMBER v0_sq_write_q1_q0 $&v0_sq_write_q1_q0"
set v0_sq_write_q1_q0 = "$&v0_sq_write_q1_q0"
echo "EMBER v0_sq_write_q1_q1 $&v0_sq_write_q1_q1"
set v0_sq_write_q1_q1 = "$&v0_sq_write_q1_q1"
let wl = $v0_sq_write_q1_zr1 - 0.02
let wl = (wl - 0.813675 + abs(wl + 0.813675)) / 2
let wr = $v0_sq_write_q1_zf2 + 0.02
let wr = (wr + 0.813675 - abs(wr - 0.813675)) / 2
set v0_sq_wtp_q1_wl = "$&wl"
set v0_sq_wtp_q1_wr = "$&wr"
let hi = $v0_bl_wtp_q1 + 0.016
let lo = $v0_bl_wtp_q1 - 0.016
set v0_sq_wtp_q1_hi = "$&hi"
set v0_sq_wtp_q1_lo = "$&lo"
set v0_sq_wtp_q1_bad = 0
alter vlwbl dc = $v0_sq_wtp_q1_lo
dc vu $v0_sq_wtp_q1_wl $v0_sq_wtp_q1_wr 0.001
let side = vecmax(v(lw_d))
let e0 = v(lw_d)[0]
let e1 = v(lw_d)[length(v(lw_d))-1]
if (e0 > 0) | (e1 > 0)
  set v0_sq_wtp_q1_bad = 1
end
echo "EMBER v0_sq_wtp_q1_below $&side"
repeat 6
  let mid = ($v0_sq_wtp_q1_hi + $v0_sq_wtp_q1_lo) / 2
  set v0_sq_wtp_q1_mid = "$&mid"
  alter vlwbl dc = $v0_sq_wtp_q1_mid
  dc vu $v0_sq_wtp_q1_wl $v0_sq_wtp_q1_wr 0.001
  let side = vecmax(v(lw_d))
  let e0 = v(lw_d)[0]
  let e1 = v(lw_d)[length(v(lw_d))-1]
  if (e0 > 0) | (e1 > 0)
    set v0_sq_wtp_q1_bad = 1
  end
  if side > 0
    set v0_sq_wtp_q1_hi = "$v0_sq_wtp_q1_mid"
  else
    set v0_sq_wtp_q1_lo = "$v0_sq_wtp_q1_mid"
  end
end
let npts = length(v(lw_d))
echo "EMBER v0_sq_wtp_q1_window_points $&npts"
let bad = $v0_sq_wtp_q1_bad
echo "EMBER v0_sq_wtp_q1_window_faults $&bad"
let hi = $v0_sq_wtp_q1_hi
let lo = $v0_sq_wtp_q1_lo
echo "EMBER v0_sq_wtp_q1_hi $&hi"
echo "EMBER v0_sq_wtp_q1_lo $&lo"
alter vlwbl dc = 1.08
let anchor = $v0_bl_wtp_q0 + 0.016
alter vlwblb dc = $&anchor
dc vu -0.813675 0.813675 0.002
let npts = length(v(lw_d))
echo "EMBER v0_sq_write_q0_points $&npts"
let first = v(lw_d)[0]
let last = v(lw_d)[length(v(lw_d))-1]
echo "EMBER v0_sq_write_q0_first $&first"
echo "EMBER v0_sq_write_q0_last $&last"
meas dc v0_sq_write_q0_zf1 when v(lw_d)=0 fall=1
meas dc v0_sq_write_q0_zr1 when v(lw_d)=0 rise=1
meas dc v0_sq_write_q0_zf2 when v(lw_d)=0 fall=2
meas dc v0_sq_write_q0_q0 min v(lw_d) from=$&v0_sq_write_q0_zf1 to=$&v0_sq_write_q0_zr1
meas dc v0_sq_write_q0_q1 max v(lw_d) from=$&v0_sq_write_q0_zr1 to=$&v0_sq_write_q0_zf2
echo "EMBER v0_sq_write_q0_zf1 $&v0_sq_write_q0_zf1"
set v0_sq_write_q0_zf1 = "$&v0_sq_write_q0_zf1"
echo "EMBER v0_sq_write_q0_zr1 $&v0_sq_write_q0_zr1"
set v0_sq_write_q0_zr1 = "$&v0_sq_write_q0_zr1"
echo "EMBER v0_sq_write_q0_zf2 $&v0_sq_write_q0_zf2"
set v0_sq_write_q0_zf2 = "$&v0_sq_write_q0_zf2"
echo "EMBER v0_sq_write_q0_q0 $&v0_sq_write_q0_q0"
set v0_sq_write_q0_q0 = "$&v0_sq_write_q0_q0"
echo "EMBER v0_sq_write_q0_q1 $&v0_sq_write_q0_q1"
set v0_sq_write_q0_q1 = "$&v0_sq_write_q0_q1"
let wl = $v0_sq_write_q0_zf1 - 0.02
let wl = (wl - 0.813675 + abs(wl + 0.813675)) / 2
let wr = $v0_sq_write_q0_zr1 + 0.02
let wr = (wr + 0.813675 - abs(wr - 0.813675)) / 2
set v0_sq_wtp_q0_wl = "$&wl"
set v0_sq_wtp_q0_wr = "$&wr"
let hi = $v0_bl_wtp_q0 + 0.016
let lo = $v0_bl_wtp_q0 - 0.016
set v0_sq_wtp_q0_hi = "$&hi"
set v0_sq_wtp_q0_lo = "$&lo"
set v0_sq_wtp_q0_bad = 0
alter vlwblb dc = $v0_sq_wtp_q0_lo
dc vu $v0_sq_wtp_q0_wl $v0_sq_wtp_q0_wr 0.001
let side = -vecmin(v(lw_d))
let e0 = v(lw_d)[0]
let e1 = v(lw_d)[length(v(lw_d))-1]
if (e0 < 0) | (e1 < 0)
  set v0_sq_wtp_q0_bad = 1
end
echo "EMBER v0_sq_wtp_q0_below $&side"
repeat 6
  let mid = ($v0_sq_wtp_q0_hi + $v0_sq_wtp_q0_lo) / 2
  set v0_sq_wtp_q0_mid = "$&mid"
  alter vlwblb dc = $v0_sq_wtp_q0_mid
  dc vu $v0_sq_wtp_q0_wl $v0_sq_wtp_q0_wr 0.001
  let side = -vecmin(v(lw_d))
  let e0 = v(lw_d)[0]
  let e1 = v(lw_d)[length(v(lw_d))-1]
  if (e0 < 0) | (e1 < 0)
    set v0_sq_wtp_q0_bad = 1
  end
  if side > 0
    set v0_sq_wtp_q0_hi = "$v0_sq_wtp_q0_mid"
  else
    set v0_sq_wtp_q0_lo = "$v0_sq_wtp_q0_mid"
  end
end
let npts = length(v(lw_d))
echo "EMBER v0_sq_wtp_q0_window_points $&npts"
let bad = $v0_sq_wtp_q0_bad
echo "EMBER v0_sq_wtp_q0_window_faults $&bad"
let hi = $v0_sq_wtp_q0_hi
let lo = $v0_sq_wtp_q0_lo
echo "EMBER v0_sq_wtp_q0_hi $&hi"
echo "EMBER v0_sq_wtp_q0_lo $&lo"
* supply 1.215 V
alterparam vsup=1.215
alterparam block=1
alterparam nsq=1
reset
dc vn -1.215 1.215 0.01
let npts = length(v(nh_q))
echo "EMBER v1_ns_hold_up_points $&npts"
meas dc v1_ns_hold_q1_c when v(nh_q)=0.6075 fall=1
echo "EMBER v1_ns_hold_q1_coarse $&v1_ns_hold_q1_c"
set v1_ns_hold_q1_c = "$&v1_ns_hold_q1_c"
dc vn 1.215 -1.215 -0.01
let npts = length(v(nh_q))
echo "EMBER v1_ns_hold_down_points $&npts"
meas dc v1_ns_hold_q0_c when v(nh_q)=0.6075 rise=1
echo "EMBER v1_ns_hold_q0_coarse $&v1_ns_hold_q0_c"
set v1_ns_hold_q0_c = "$&v1_ns_hold_q0_c"
let lo = $v1_ns_hold_q1_c - 0.01
let hi = $v1_ns_hold_q1_c + 0.01
dc vn $&lo $&hi 0.0005
let npts = length(v(nh_q))
echo "EMBER v1_ns_hold_q1_fine_points $&npts"
let first = v(nh_q)[0]
echo "EMBER v1_ns_hold_q1_start $&first"
meas dc v1_ns_hold_q1 when v(nh_q)=0.6075 fall=1
echo "EMBER v1_ns_hold_q1 $&v1_ns_hold_q1"
set v1_ns_hold_q1 = "$&v1_ns_hold_q1"
alterparam nsq=0
reset
let lo = $v1_ns_hold_q0_c - -0.01
let hi = $v1_ns_hold_q0_c + -0.01
dc vn $&lo $&hi -0.0005
let npts = length(v(nh_q))
echo "EMBER v1_ns_hold_q0_fine_points $&npts"
let first = v(nh_q)[0]
echo "EMBER v1_ns_hold_q0_start $&first"
meas dc v1_ns_hold_q0 when v(nh_q)=0.6075 rise=1
echo "EMBER v1_ns_hold_q0 $&v1_ns_hold_q0"
set v1_ns_hold_q0 = "$&v1_ns_hold_q0"
alterparam block=2
alterparam nsq=1
reset
dc vn -1.215 1.215 0.01
let npts = length(v(nr_q))
echo "EMBER v1_ns_read_up_points $&npts"
meas dc v1_ns_read_q1_c when v(nr_q)=0.6075 fall=1
echo "EMBER v1_ns_read_q1_coarse $&v1_ns_read_q1_c"
set v1_ns_read_q1_c = "$&v1_ns_read_q1_c"
dc vn 1.215 -1.215 -0.01
let npts = length(v(nr_q))
echo "EMBER v1_ns_read_down_points $&npts"
meas dc v1_ns_read_q0_c when v(nr_q)=0.6075 rise=1
echo "EMBER v1_ns_read_q0_coarse $&v1_ns_read_q0_c"
set v1_ns_read_q0_c = "$&v1_ns_read_q0_c"
let lo = $v1_ns_read_q1_c - 0.01
let hi = $v1_ns_read_q1_c + 0.01
dc vn $&lo $&hi 0.0005
let npts = length(v(nr_q))
echo "EMBER v1_ns_read_q1_fine_points $&npts"
let first = v(nr_q)[0]
echo "EMBER v1_ns_read_q1_start $&first"
meas dc v1_ns_read_q1 when v(nr_q)=0.6075 fall=1
echo "EMBER v1_ns_read_q1 $&v1_ns_read_q1"
set v1_ns_read_q1 = "$&v1_ns_read_q1"
alterparam nsq=0
reset
let lo = $v1_ns_read_q0_c - -0.01
let hi = $v1_ns_read_q0_c + -0.01
dc vn $&lo $&hi -0.0005
let npts = length(v(nr_q))
echo "EMBER v1_ns_read_q0_fine_points $&npts"
let first = v(nr_q)[0]
echo "EMBER v1_ns_read_q0_start $&first"
meas dc v1_ns_read_q0 when v(nr_q)=0.6075 rise=1
echo "EMBER v1_ns_read_q0 $&v1_ns_read_q0"
set v1_ns_read_q0 = "$&v1_ns_read_q0"
alterparam block=3
alterparam nsw=1
reset
dc vwbl 1.215 -1.215 -0.01
let npts = length(v(xw.q))
echo "EMBER v1_bl_q1_points $&npts"
meas dc v1_bl_wtp_q1_c when v(xw.q)=0.6075 fall=1
echo "EMBER v1_bl_wtp_q1_coarse $&v1_bl_wtp_q1_c"
set v1_bl_wtp_q1_c = "$&v1_bl_wtp_q1_c"
let lo = $v1_bl_wtp_q1_c - -0.01
let hi = $v1_bl_wtp_q1_c + -0.01
dc vwbl $&lo $&hi -0.0005
let npts = length(v(xw.q))
echo "EMBER v1_bl_q1_fine_points $&npts"
let first = v(xw.q)[0]
echo "EMBER v1_bl_wtp_q1_start $&first"
meas dc v1_bl_wtp_q1 when v(xw.q)=0.6075 fall=1
echo "EMBER v1_bl_wtp_q1 $&v1_bl_wtp_q1"
set v1_bl_wtp_q1 = "$&v1_bl_wtp_q1"
alterparam block=3
alterparam nsw=0
reset
dc vwblb 1.215 -1.215 -0.01
let npts = length(v(xw.qb))
echo "EMBER v1_bl_q0_points $&npts"
meas dc v1_bl_wtp_q0_c when v(xw.qb)=0.6075 fall=1
echo "EMBER v1_bl_wtp_q0_coarse $&v1_bl_wtp_q0_c"
set v1_bl_wtp_q0_c = "$&v1_bl_wtp_q0_c"
let lo = $v1_bl_wtp_q0_c - -0.01
let hi = $v1_bl_wtp_q0_c + -0.01
dc vwblb $&lo $&hi -0.0005
let npts = length(v(xw.qb))
echo "EMBER v1_bl_q0_fine_points $&npts"
let first = v(xw.qb)[0]
echo "EMBER v1_bl_wtp_q0_start $&first"
meas dc v1_bl_wtp_q0 when v(xw.qb)=0.6075 fall=1
echo "EMBER v1_bl_wtp_q0 $&v1_bl_wtp_q0"
set v1_bl_wtp_q0 = "$&v1_bl_wtp_q0"
alterparam block=4
reset
dc vu -0.909135 0.909135 0.001
let npts = length(v(lh_d))
echo "EMBER v1_sq_points $&npts"
let first = v(lh_d)[0]
let last = v(lh_d)[length(v(lh_d))-1]
echo "EMBER v1_sq_hold_first $&first"
echo "EMBER v1_sq_hold_last $&last"
meas dc v1_sq_hold_zf1 when v(lh_d)=0 fall=1
meas dc v1_sq_hold_zr1 when v(lh_d)=0 rise=1
meas dc v1_sq_hold_zf2 when v(lh_d)=0 fall=2
meas dc v1_sq_hold_q0 min v(lh_d) from=$&v1_sq_hold_zf1 to=$&v1_sq_hold_zr1
meas dc v1_sq_hold_q1 max v(lh_d) from=$&v1_sq_hold_zr1 to=$&v1_sq_hold_zf2
echo "EMBER v1_sq_hold_zf1 $&v1_sq_hold_zf1"
set v1_sq_hold_zf1 = "$&v1_sq_hold_zf1"
echo "EMBER v1_sq_hold_zr1 $&v1_sq_hold_zr1"
set v1_sq_hold_zr1 = "$&v1_sq_hold_zr1"
echo "EMBER v1_sq_hold_zf2 $&v1_sq_hold_zf2"
set v1_sq_hold_zf2 = "$&v1_sq_hold_zf2"
echo "EMBER v1_sq_hold_q0 $&v1_sq_hold_q0"
set v1_sq_hold_q0 = "$&v1_sq_hold_q0"
echo "EMBER v1_sq_hold_q1 $&v1_sq_hold_q1"
set v1_sq_hold_q1 = "$&v1_sq_hold_q1"
let first = v(lr_d)[0]
let last = v(lr_d)[length(v(lr_d))-1]
echo "EMBER v1_sq_read_first $&first"
echo "EMBER v1_sq_read_last $&last"
meas dc v1_sq_read_zf1 when v(lr_d)=0 fall=1
meas dc v1_sq_read_zr1 when v(lr_d)=0 rise=1
meas dc v1_sq_read_zf2 when v(lr_d)=0 fall=2
meas dc v1_sq_read_q0 min v(lr_d) from=$&v1_sq_read_zf1 to=$&v1_sq_read_zr1
meas dc v1_sq_read_q1 max v(lr_d) from=$&v1_sq_read_zr1 to=$&v1_sq_read_zf2
echo "EMBER v1_sq_read_zf1 $&v1_sq_read_zf1"
set v1_sq_read_zf1 = "$&v1_sq_read_zf1"
echo "EMBER v1_sq_read_zr1 $&v1_sq_read_zr1"
set v1_sq_read_zr1 = "$&v1_sq_read_zr1"
echo "EMBER v1_sq_read_zf2 $&v1_sq_read_zf2"
set v1_sq_read_zf2 = "$&v1_sq_read_zf2"
echo "EMBER v1_sq_read_q0 $&v1_sq_read_q0"
set v1_sq_read_q0 = "$&v1_sq_read_q0"
echo "EMBER v1_sq_read_q1 $&v1_sq_read_q1"
set v1_sq_read_q1 = "$&v1_sq_read_q1"
alterparam block=5
reset
alter vlwblb dc = 1.215
let anchor = $v1_bl_wtp_q1 + 0.016
alter vlwbl dc = $&anchor
dc vu -0.909135 0.909135 0.002
let npts = length(v(lw_d))
echo "EMBER v1_sq_write_q1_points $&npts"
let first = v(lw_d)[0]
let last = v(lw_d)[length(v(lw_d))-1]
echo "EMBER v1_sq_write_q1_first $&first"
echo "EMBER v1_sq_write_q1_last $&last"
meas dc v1_sq_write_q1_zf1 when v(lw_d)=0 fall=1
meas dc v1_sq_write_q1_zr1 when v(lw_d)=0 rise=1
meas dc v1_sq_write_q1_zf2 when v(lw_d)=0 fall=2
meas dc v1_sq_write_q1_q0 min v(lw_d) from=$&v1_sq_write_q1_zf1 to=$&v1_sq_write_q1_zr1
meas dc v1_sq_write_q1_q1 max v(lw_d) from=$&v1_sq_write_q1_zr1 to=$&v1_sq_write_q1_zf2
echo "EMBER v1_sq_write_q1_zf1 $&v1_sq_write_q1_zf1"
set v1_sq_write_q1_zf1 = "$&v1_sq_write_q1_zf1"
echo "EMBER v1_sq_write_q1_zr1 $&v1_sq_write_q1_zr1"
set v1_sq_write_q1_zr1 = "$&v1_sq_write_q1_zr1"
echo "EMBER v1_sq_write_q1_zf2 $&v1_sq_write_q1_zf2"
set v1_sq_write_q1_zf2 = "$&v1_sq_write_q1_zf2"
echo "EMBER v1_sq_write_q1_q0 $&v1_sq_write_q1_q0"
set v1_sq_write_q1_q0 = "$&v1_sq_write_q1_q0"
echo "EMBER v1_sq_write_q1_q1 $&v1_sq_write_q1_q1"
set v1_sq_write_q1_q1 = "$&v1_sq_write_q1_q1"
let wl = $v1_sq_write_q1_zr1 - 0.02
let wl = (wl - 0.909135 + abs(wl + 0.909135)) / 2
let wr = $v1_sq_write_q1_zf2 + 0.02
let wr = (wr + 0.909135 - abs(wr - 0.909135)) / 2
set v1_sq_wtp_q1_wl = "$&wl"
set v1_sq_wtp_q1_wr = "$&wr"
let hi = $v1_bl_wtp_q1 + 0.016
let lo = $v1_bl_wtp_q1 - 0.016
set v1_sq_wtp_q1_hi = "$&hi"
set v1_sq_wtp_q1_lo = "$&lo"
set v1_sq_wtp_q1_bad = 0
alter vlwbl dc = $v1_sq_wtp_q1_lo
dc vu $v1_sq_wtp_q1_wl $v1_sq_wtp_q1_wr 0.001
let side = vecmax(v(lw_d))
let e0 = v(lw_d)[0]
let e1 = v(lw_d)[length(v(lw_d))-1]
if (e0 > 0) | (e1 > 0)
  set v1_sq_wtp_q1_bad = 1
end
echo "EMBER v1_sq_wtp_q1_below $&side"
repeat 6
  let mid = ($v1_sq_wtp_q1_hi + $v1_sq_wtp_q1_lo) / 2
  set v1_sq_wtp_q1_mid = "$&mid"
  alter vlwbl dc = $v1_sq_wtp_q1_mid
  dc vu $v1_sq_wtp_q1_wl $v1_sq_wtp_q1_wr 0.001
  let side = vecmax(v(lw_d))
  let e0 = v(lw_d)[0]
  let e1 = v(lw_d)[length(v(lw_d))-1]
  if (e0 > 0) | (e1 > 0)
    set v1_sq_wtp_q1_bad = 1
  end
  if side > 0
    set v1_sq_wtp_q1_hi = "$v1_sq_wtp_q1_mid"
  else
    set v1_sq_wtp_q1_lo = "$v1_sq_wtp_q1_mid"
  end
end
let npts = length(v(lw_d))
echo "EMBER v1_sq_wtp_q1_window_points $&npts"
let bad = $v1_sq_wtp_q1_bad
echo "EMBER v1_sq_wtp_q1_window_faults $&bad"
let hi = $v1_sq_wtp_q1_hi
let lo = $v1_sq_wtp_q1_lo
echo "EMBER v1_sq_wtp_q1_hi $&hi"
echo "EMBER v1_sq_wtp_q1_lo $&lo"
alter vlwbl dc = 1.215
let anchor = $v1_bl_wtp_q0 + 0.016
alter vlwblb dc = $&anchor
dc vu -0.909135 0.909135 0.002
let npts = length(v(lw_d))
echo "EMBER v1_sq_write_q0_points $&npts"
let first = v(lw_d)[0]
let last = v(lw_d)[length(v(lw_d))-1]
echo "EMBER v1_sq_write_q0_first $&first"
echo "EMBER v1_sq_write_q0_last $&last"
meas dc v1_sq_write_q0_zf1 when v(lw_d)=0 fall=1
meas dc v1_sq_write_q0_zr1 when v(lw_d)=0 rise=1
meas dc v1_sq_write_q0_zf2 when v(lw_d)=0 fall=2
meas dc v1_sq_write_q0_q0 min v(lw_d) from=$&v1_sq_write_q0_zf1 to=$&v1_sq_write_q0_zr1
meas dc v1_sq_write_q0_q1 max v(lw_d) from=$&v1_sq_write_q0_zr1 to=$&v1_sq_write_q0_zf2
echo "EMBER v1_sq_write_q0_zf1 $&v1_sq_write_q0_zf1"
set v1_sq_write_q0_zf1 = "$&v1_sq_write_q0_zf1"
echo "EMBER v1_sq_write_q0_zr1 $&v1_sq_write_q0_zr1"
set v1_sq_write_q0_zr1 = "$&v1_sq_write_q0_zr1"
echo "EMBER v1_sq_write_q0_zf2 $&v1_sq_write_q0_zf2"
set v1_sq_write_q0_zf2 = "$&v1_sq_write_q0_zf2"
echo "EMBER v1_sq_write_q0_q0 $&v1_sq_write_q0_q0"
set v1_sq_write_q0_q0 = "$&v1_sq_write_q0_q0"
echo "EMBER v1_sq_write_q0_q1 $&v1_sq_write_q0_q1"
set v1_sq_write_q0_q1 = "$&v1_sq_write_q0_q1"
let wl = $v1_sq_write_q0_zf1 - 0.02
let wl = (wl - 0.909135 + abs(wl + 0.909135)) / 2
let wr = $v1_sq_write_q0_zr1 + 0.02
let wr = (wr + 0.909135 - abs(wr - 0.909135)) / 2
set v1_sq_wtp_q0_wl = "$&wl"
set v1_sq_wtp_q0_wr = "$&wr"
let hi = $v1_bl_wtp_q0 + 0.016
let lo = $v1_bl_wtp_q0 - 0.016
set v1_sq_wtp_q0_hi = "$&hi"
set v1_sq_wtp_q0_lo = "$&lo"
set v1_sq_wtp_q0_bad = 0
alter vlwblb dc = $v1_sq_wtp_q0_lo
dc vu $v1_sq_wtp_q0_wl $v1_sq_wtp_q0_wr 0.001
let side = -vecmin(v(lw_d))
let e0 = v(lw_d)[0]
let e1 = v(lw_d)[length(v(lw_d))-1]
if (e0 < 0) | (e1 < 0)
  set v1_sq_wtp_q0_bad = 1
end
echo "EMBER v1_sq_wtp_q0_below $&side"
repeat 6
  let mid = ($v1_sq_wtp_q0_hi + $v1_sq_wtp_q0_lo) / 2
  set v1_sq_wtp_q0_mid = "$&mid"
  alter vlwblb dc = $v1_sq_wtp_q0_mid
  dc vu $v1_sq_wtp_q0_wl $v1_sq_wtp_q0_wr 0.001
  let side = -vecmin(v(lw_d))
  let e0 = v(lw_d)[0]
  let e1 = v(lw_d)[length(v(lw_d))-1]
  if (e0 < 0) | (e1 < 0)
    set v1_sq_wtp_q0_bad = 1
  end
  if side > 0
    set v1_sq_wtp_q0_hi = "$v1_sq_wtp_q0_mid"
  else
    set v1_sq_wtp_q0_lo = "$v1_sq_wtp_q0_mid"
  end
end
let npts = length(v(lw_d))
echo "EMBER v1_sq_wtp_q0_window_points $&npts"
let bad = $v1_sq_wtp_q0_bad
echo "EMBER v1_sq_wtp_q0_window_faults $&bad"
let hi = $v1_sq_wtp_q0_hi
let lo = $v1_sq_wtp_q0_lo
echo "EMBER v1_sq_wtp_q0_hi $&hi"
echo "EMBER v1_sq_wtp_q0_lo $&lo"
* supply 1.35 V
alterparam vsup=1.35
alterparam block=1
alterparam nsq=1
reset
dc vn -1.35 1.35 0.01
let npts = length(v(nh_q))
echo "EMBER v2_ns_hold_up_points $&npts"
meas dc v2_ns_hold_q1_c when v(nh_q)=0.675 fall=1
echo "EMBER v2_ns_hold_q1_coarse $&v2_ns_hold_q1_c"
set v2_ns_hold_q1_c = "$&v2_ns_hold_q1_c"
dc vn 1.35 -1.35 -0.01
let npts = length(v(nh_q))
echo "EMBER v2_ns_hold_down_points $&npts"
meas dc v2_ns_hold_q0_c when v(nh_q)=0.675 rise=1
echo "EMBER v2_ns_hold_q0_coarse $&v2_ns_hold_q0_c"
set v2_ns_hold_q0_c = "$&v2_ns_hold_q0_c"
let lo = $v2_ns_hold_q1_c - 0.01
let hi = $v2_ns_hold_q1_c + 0.01
dc vn $&lo $&hi 0.0005
let npts = length(v(nh_q))
echo "EMBER v2_ns_hold_q1_fine_points $&npts"
let first = v(nh_q)[0]
echo "EMBER v2_ns_hold_q1_start $&first"
meas dc v2_ns_hold_q1 when v(nh_q)=0.675 fall=1
echo "EMBER v2_ns_hold_q1 $&v2_ns_hold_q1"
set v2_ns_hold_q1 = "$&v2_ns_hold_q1"
alterparam nsq=0
reset
let lo = $v2_ns_hold_q0_c - -0.01
let hi = $v2_ns_hold_q0_c + -0.01
dc vn $&lo $&hi -0.0005
let npts = length(v(nh_q))
echo "EMBER v2_ns_hold_q0_fine_points $&npts"
let first = v(nh_q)[0]
echo "EMBER v2_ns_hold_q0_start $&first"
meas dc v2_ns_hold_q0 when v(nh_q)=0.675 rise=1
echo "EMBER v2_ns_hold_q0 $&v2_ns_hold_q0"
set v2_ns_hold_q0 = "$&v2_ns_hold_q0"
alterparam block=2
alterparam nsq=1
reset
dc vn -1.35 1.35 0.01
let npts = length(v(nr_q))
echo "EMBER v2_ns_read_up_points $&npts"
meas dc v2_ns_read_q1_c when v(nr_q)=0.675 fall=1
echo "EMBER v2_ns_read_q1_coarse $&v2_ns_read_q1_c"
set v2_ns_read_q1_c = "$&v2_ns_read_q1_c"
dc vn 1.35 -1.35 -0.01
let npts = length(v(nr_q))
echo "EMBER v2_ns_read_down_points $&npts"
meas dc v2_ns_read_q0_c when v(nr_q)=0.675 rise=1
echo "EMBER v2_ns_read_q0_coarse $&v2_ns_read_q0_c"
set v2_ns_read_q0_c = "$&v2_ns_read_q0_c"
let lo = $v2_ns_read_q1_c - 0.01
let hi = $v2_ns_read_q1_c + 0.01
dc vn $&lo $&hi 0.0005
let npts = length(v(nr_q))
echo "EMBER v2_ns_read_q1_fine_points $&npts"
let first = v(nr_q)[0]
echo "EMBER v2_ns_read_q1_start $&first"
meas dc v2_ns_read_q1 when v(nr_q)=0.675 fall=1
echo "EMBER v2_ns_read_q1 $&v2_ns_read_q1"
set v2_ns_read_q1 = "$&v2_ns_read_q1"
alterparam nsq=0
reset
let lo = $v2_ns_read_q0_c - -0.01
let hi = $v2_ns_read_q0_c + -0.01
dc vn $&lo $&hi -0.0005
let npts = length(v(nr_q))
echo "EMBER v2_ns_read_q0_fine_points $&npts"
let first = v(nr_q)[0]
echo "EMBER v2_ns_read_q0_start $&first"
meas dc v2_ns_read_q0 when v(nr_q)=0.675 rise=1
echo "EMBER v2_ns_read_q0 $&v2_ns_read_q0"
set v2_ns_read_q0 = "$&v2_ns_read_q0"
alterparam block=3
alterparam nsw=1
reset
dc vwbl 1.35 -1.35 -0.01
let npts = length(v(xw.q))
echo "EMBER v2_bl_q1_points $&npts"
meas dc v2_bl_wtp_q1_c when v(xw.q)=0.675 fall=1
echo "EMBER v2_bl_wtp_q1_coarse $&v2_bl_wtp_q1_c"
set v2_bl_wtp_q1_c = "$&v2_bl_wtp_q1_c"
let lo = $v2_bl_wtp_q1_c - -0.01
let hi = $v2_bl_wtp_q1_c + -0.01
dc vwbl $&lo $&hi -0.0005
let npts = length(v(xw.q))
echo "EMBER v2_bl_q1_fine_points $&npts"
let first = v(xw.q)[0]
echo "EMBER v2_bl_wtp_q1_start $&first"
meas dc v2_bl_wtp_q1 when v(xw.q)=0.675 fall=1
echo "EMBER v2_bl_wtp_q1 $&v2_bl_wtp_q1"
set v2_bl_wtp_q1 = "$&v2_bl_wtp_q1"
alterparam block=3
alterparam nsw=0
reset
dc vwblb 1.35 -1.35 -0.01
let npts = length(v(xw.qb))
echo "EMBER v2_bl_q0_points $&npts"
meas dc v2_bl_wtp_q0_c when v(xw.qb)=0.675 fall=1
echo "EMBER v2_bl_wtp_q0_coarse $&v2_bl_wtp_q0_c"
set v2_bl_wtp_q0_c = "$&v2_bl_wtp_q0_c"
let lo = $v2_bl_wtp_q0_c - -0.01
let hi = $v2_bl_wtp_q0_c + -0.01
dc vwblb $&lo $&hi -0.0005
let npts = length(v(xw.qb))
echo "EMBER v2_bl_q0_fine_points $&npts"
let first = v(xw.qb)[0]
echo "EMBER v2_bl_wtp_q0_start $&first"
meas dc v2_bl_wtp_q0 when v(xw.qb)=0.675 fall=1
echo "EMBER v2_bl_wtp_q0 $&v2_bl_wtp_q0"
set v2_bl_wtp_q0 = "$&v2_bl_wtp_q0"
alterparam block=4
reset
dc vu -1.00459 1.00459 0.001
let npts = length(v(lh_d))
echo "EMBER v2_sq_points $&npts"
let first = v(lh_d)[0]
let last = v(lh_d)[length(v(lh_d))-1]
echo "EMBER v2_sq_hold_first $&first"
echo "EMBER v2_sq_hold_last $&last"
meas dc v2_sq_hold_zf1 when v(lh_d)=0 fall=1
meas dc v2_sq_hold_zr1 when v(lh_d)=0 rise=1
meas dc v2_sq_hold_zf2 when v(lh_d)=0 fall=2
meas dc v2_sq_hold_q0 min v(lh_d) from=$&v2_sq_hold_zf1 to=$&v2_sq_hold_zr1
meas dc v2_sq_hold_q1 max v(lh_d) from=$&v2_sq_hold_zr1 to=$&v2_sq_hold_zf2
echo "EMBER v2_sq_hold_zf1 $&v2_sq_hold_zf1"
set v2_sq_hold_zf1 = "$&v2_sq_hold_zf1"
echo "EMBER v2_sq_hold_zr1 $&v2_sq_hold_zr1"
set v2_sq_hold_zr1 = "$&v2_sq_hold_zr1"
echo "EMBER v2_sq_hold_zf2 $&v2_sq_hold_zf2"
set v2_sq_hold_zf2 = "$&v2_sq_hold_zf2"
echo "EMBER v2_sq_hold_q0 $&v2_sq_hold_q0"
set v2_sq_hold_q0 = "$&v2_sq_hold_q0"
echo "EMBER v2_sq_hold_q1 $&v2_sq_hold_q1"
set v2_sq_hold_q1 = "$&v2_sq_hold_q1"
let first = v(lr_d)[0]
let last = v(lr_d)[length(v(lr_d))-1]
echo "EMBER v2_sq_read_first $&first"
echo "EMBER v2_sq_read_last $&last"
meas dc v2_sq_read_zf1 when v(lr_d)=0 fall=1
meas dc v2_sq_read_zr1 when v(lr_d)=0 rise=1
meas dc v2_sq_read_zf2 when v(lr_d)=0 fall=2
meas dc v2_sq_read_q0 min v(lr_d) from=$&v2_sq_read_zf1 to=$&v2_sq_read_zr1
meas dc v2_sq_read_q1 max v(lr_d) from=$&v2_sq_read_zr1 to=$&v2_sq_read_zf2
echo "EMBER v2_sq_read_zf1 $&v2_sq_read_zf1"
set v2_sq_read_zf1 = "$&v2_sq_read_zf1"
echo "EMBER v2_sq_read_zr1 $&v2_sq_read_zr1"
set v2_sq_read_zr1 = "$&v2_sq_read_zr1"
echo "EMBER v2_sq_read_zf2 $&v2_sq_read_zf2"
set v2_sq_read_zf2 = "$&v2_sq_read_zf2"
echo "EMBER v2_sq_read_q0 $&v2_sq_read_q0"
set v2_sq_read_q0 = "$&v2_sq_read_q0"
echo "EMBER v2_sq_read_q1 $&v2_sq_read_q1"
set v2_sq_read_q1 = "$&v2_sq_read_q1"
alterparam block=5
reset
alter vlwblb dc = 1.35
let anchor = $v2_bl_wtp_q1 + 0.016
alter vlwbl dc = $&anchor
dc vu -1.00459 1.00459 0.002
let npts = length(v(lw_d))
echo "EMBER v2_sq_write_q1_points $&npts"
let first = v(lw_d)[0]
let last = v(lw_d)[length(v(lw_d))-1]
echo "EMBER v2_sq_write_q1_first $&first"
echo "EMBER v2_sq_write_q1_last $&last"
meas dc v2_sq_write_q1_zf1 when v(lw_d)=0 fall=1
meas dc v2_sq_write_q1_zr1 when v(lw_d)=0 rise=1
meas dc v2_sq_write_q1_zf2 when v(lw_d)=0 fall=2
meas dc v2_sq_write_q1_q0 min v(lw_d) from=$&v2_sq_write_q1_zf1 to=$&v2_sq_write_q1_zr1
meas dc v2_sq_write_q1_q1 max v(lw_d) from=$&v2_sq_write_q1_zr1 to=$&v2_sq_write_q1_zf2
echo "EMBER v2_sq_write_q1_zf1 $&v2_sq_write_q1_zf1"
set v2_sq_write_q1_zf1 = "$&v2_sq_write_q1_zf1"
echo "EMBER v2_sq_write_q1_zr1 $&v2_sq_write_q1_zr1"
set v2_sq_write_q1_zr1 = "$&v2_sq_write_q1_zr1"
echo "EMBER v2_sq_write_q1_zf2 $&v2_sq_write_q1_zf2"
set v2_sq_write_q1_zf2 = "$&v2_sq_write_q1_zf2"
echo "EMBER v2_sq_write_q1_q0 $&v2_sq_write_q1_q0"
set v2_sq_write_q1_q0 = "$&v2_sq_write_q1_q0"
echo "EMBER v2_sq_write_q1_q1 $&v2_sq_write_q1_q1"
set v2_sq_write_q1_q1 = "$&v2_sq_write_q1_q1"
let wl = $v2_sq_write_q1_zr1 - 0.02
let wl = (wl - 1.00459 + abs(wl + 1.00459)) / 2
let wr = $v2_sq_write_q1_zf2 + 0.02
let wr = (wr + 1.00459 - abs(wr - 1.00459)) / 2
set v2_sq_wtp_q1_wl = "$&wl"
set v2_sq_wtp_q1_wr = "$&wr"
let hi = $v2_bl_wtp_q1 + 0.016
let lo = $v2_bl_wtp_q1 - 0.016
set v2_sq_wtp_q1_hi = "$&hi"
set v2_sq_wtp_q1_lo = "$&lo"
set v2_sq_wtp_q1_bad = 0
alter vlwbl dc = $v2_sq_wtp_q1_lo
dc vu $v2_sq_wtp_q1_wl $v2_sq_wtp_q1_wr 0.001
let side = vecmax(v(lw_d))
let e0 = v(lw_d)[0]
let e1 = v(lw_d)[length(v(lw_d))-1]
if (e0 > 0) | (e1 > 0)
  set v2_sq_wtp_q1_bad = 1
end
echo "EMBER v2_sq_wtp_q1_below $&side"
repeat 6
  let mid = ($v2_sq_wtp_q1_hi + $v2_sq_wtp_q1_lo) / 2
  set v2_sq_wtp_q1_mid = "$&mid"
  alter vlwbl dc = $v2_sq_wtp_q1_mid
  dc vu $v2_sq_wtp_q1_wl $v2_sq_wtp_q1_wr 0.001
  let side = vecmax(v(lw_d))
  let e0 = v(lw_d)[0]
  let e1 = v(lw_d)[length(v(lw_d))-1]
  if (e0 > 0) | (e1 > 0)
    set v2_sq_wtp_q1_bad = 1
  end
  if side > 0
    set v2_sq_wtp_q1_hi = "$v2_sq_wtp_q1_mid"
  else
    set v2_sq_wtp_q1_lo = "$v2_sq_wtp_q1_mid"
  end
end
let npts = length(v(lw_d))
echo "EMBER v2_sq_wtp_q1_window_points $&npts"
let bad = $v2_sq_wtp_q1_bad
echo "EMBER v2_sq_wtp_q1_window_faults $&bad"
let hi = $v2_sq_wtp_q1_hi
let lo = $v2_sq_wtp_q1_lo
echo "EMBER v2_sq_wtp_q1_hi $&hi"
echo "EMBER v2_sq_wtp_q1_lo $&lo"
alter vlwbl dc = 1.35
let anchor = $v2_bl_wtp_q0 + 0.016
alter vlwblb dc = $&anchor
dc vu -1.00459 1.00459 0.002
let npts = length(v(lw_d))
echo "EMBER v2_sq_write_q0_points $&npts"
let first = v(lw_d)[0]
let last = v(lw_d)[length(v(lw_d))-1]
echo "EMBER v2_sq_write_q0_first $&first"
echo "EMBER v2_sq_write_q0_last $&last"
meas dc v2_sq_write_q0_zf1 when v(lw_d)=0 fall=1
meas dc v2_sq_write_q0_zr1 when v(lw_d)=0 rise=1
meas dc v2_sq_write_q0_zf2 when v(lw_d)=0 fall=2
meas dc v2_sq_write_q0_q0 min v(lw_d) from=$&v2_sq_write_q0_zf1 to=$&v2_sq_write_q0_zr1
meas dc v2_sq_write_q0_q1 max v(lw_d) from=$&v2_sq_write_q0_zr1 to=$&v2_sq_write_q0_zf2
echo "EMBER v2_sq_write_q0_zf1 $&v2_sq_write_q0_zf1"
set v2_sq_write_q0_zf1 = "$&v2_sq_write_q0_zf1"
echo "EMBER v2_sq_write_q0_zr1 $&v2_sq_write_q0_zr1"
set v2_sq_write_q0_zr1 = "$&v2_sq_write_q0_zr1"
echo "EMBER v2_sq_write_q0_zf2 $&v2_sq_write_q0_zf2"
set v2_sq_write_q0_zf2 = "$&v2_sq_write_q0_zf2"
echo "EMBER v2_sq_write_q0_q0 $&v2_sq_write_q0_q0"
set v2_sq_write_q0_q0 = "$&v2_sq_write_q0_q0"
echo "EMBER v2_sq_write_q0_q1 $&v2_sq_write_q0_q1"
set v2_sq_write_q0_q1 = "$&v2_sq_write_q0_q1"
let wl = $v2_sq_write_q0_zf1 - 0.02
let wl = (wl - 1.00459 + abs(wl + 1.00459)) / 2
let wr = $v2_sq_write_q0_zr1 + 0.02
let wr = (wr + 1.00459 - abs(wr - 1.00459)) / 2
set v2_sq_wtp_q0_wl = "$&wl"
set v2_sq_wtp_q0_wr = "$&wr"
let hi = $v2_bl_wtp_q0 + 0.016
let lo = $v2_bl_wtp_q0 - 0.016
set v2_sq_wtp_q0_hi = "$&hi"
set v2_sq_wtp_q0_lo = "$&lo"
set v2_sq_wtp_q0_bad = 0
alter vlwblb dc = $v2_sq_wtp_q0_lo
dc vu $v2_sq_wtp_q0_wl $v2_sq_wtp_q0_wr 0.001
let side = -vecmin(v(lw_d))
let e0 = v(lw_d)[0]
let e1 = v(lw_d)[length(v(lw_d))-1]
if (e0 < 0) | (e1 < 0)
  set v2_sq_wtp_q0_bad = 1
end
echo "EMBER v2_sq_wtp_q0_below $&side"
repeat 6
  let mid = ($v2_sq_wtp_q0_hi + $v2_sq_wtp_q0_lo) / 2
  set v2_sq_wtp_q0_mid = "$&mid"
  alter vlwblb dc = $v2_sq_wtp_q0_mid
  dc vu $v2_sq_wtp_q0_wl $v2_sq_wtp_q0_wr 0.001
  let side = -vecmin(v(lw_d))
  let e0 = v(lw_d)[0]
  let e1 = v(lw_d)[length(v(lw_d))-1]
  if (e0 < 0) | (e1 < 0)
    set v2_sq_wtp_q0_bad = 1
  end
  if side > 0
    set v2_sq_wtp_q0_hi = "$v2_sq_wtp_q0_mid"
  else
    set v2_sq_wtp_q0_lo = "$v2_sq_wtp_q0_mid"
  end
end
let npts = length(v(lw_d))
echo "EMBER v2_sq_wtp_q0_window_points $&npts"
let bad = $v2_sq_wtp_q0_bad
echo "EMBER v2_sq_wtp_q0_window_faults $&bad"
let hi = $v2_sq_wtp_q0_hi
let lo = $v2_sq_wtp_q0_lo
echo "EMBER v2_sq_wtp_q0_hi $&hi"
echo "EMBER v2_sq_wtp_q0_lo $&lo"
echo "EMBER done"
quit

.endc
.end
