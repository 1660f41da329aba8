* runner test: a crossing that the sweep never reaches
v1 top 0 0
r1 top 0 1k
.control
set noaskquit
dc v1 0 1 0.1
meas dc crossing when v(top)=2 rise=1
echo "EMBER crossing_v $&crossing"
echo "EMBER done"
quit
.endc
.end
