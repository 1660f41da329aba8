* threshold shifts of set fresh, in volts
.param dvt_xpl=0
.param dvt_xnl=0
.param dvt_xal=0
.param dvt_xpr=0
.param dvt_xnr=0
.param dvt_xar=0
