* gate-source templates of sram6t
.subckt sram6t_dvt bl blb wl vdd vss
vxpl g_xpl qb dc {dvt_xpl}
xpl q g_xpl vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
vxnl qb g_xnl dc {dvt_xnl}
xnl q g_xnl vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
vxal wl g_xal dc {dvt_xal}
xal bl g_xal q vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
vxpr g_xpr q dc {dvt_xpr}
xpr qb g_xpr vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
vxnr q g_xnr dc {dvt_xnr}
xnr qb g_xnr vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
vxar wl g_xar dc {dvt_xar}
xar blb g_xar qb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends sram6t_dvt
.subckt sram6t_ns bl blb wl vdd vss q qb qi qbi
vxpl g_xpl qbi dc {dvt_xpl}
xpl q g_xpl vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
vxnl qbi g_xnl dc {dvt_xnl}
xnl q g_xnl vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
vxal wl g_xal dc {dvt_xal}
xal bl g_xal q vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
vxpr g_xpr qi dc {dvt_xpr}
xpr qb g_xpr vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
vxnr qi g_xnr dc {dvt_xnr}
xnr qb g_xnr vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
vxar wl g_xar dc {dvt_xar}
xar blb g_xar qb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends sram6t_ns
.subckt sram6t_half_q bl blb wl vdd vss in q
vxpl g_xpl in dc {dvt_xpl}
xpl q g_xpl vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
vxnl in g_xnl dc {dvt_xnl}
xnl q g_xnl vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
vxal wl g_xal dc {dvt_xal}
xal bl g_xal q vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends sram6t_half_q
.subckt sram6t_half_qb bl blb wl vdd vss in qb
vxpr g_xpr in dc {dvt_xpr}
xpr qb g_xpr vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
vxnr in g_xnr dc {dvt_xnr}
xnr qb g_xnr vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
vxar wl g_xar dc {dvt_xar}
xar blb g_xar qb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends sram6t_half_qb
