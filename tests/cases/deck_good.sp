* runner test: a divider that reports its midpoint
v1 top 0 1.2
r1 top mid 1k
r2 mid 0 1k
.control
set noaskquit
op
let middle = v(mid)
echo "EMBER middle_v $&middle"
echo "EMBER done"
quit
.endc
.end
