* runner test: a divider that runs a long transient before it reports its midpoint
v1 top 0 1.2
r1 top mid 1k
r2 mid 0 1k
c1 mid 0 1p
.control
set noaskquit
save mid
tran 1n 3000n 0 1p
let middle = v(mid)[length(v(mid)) - 1]
echo "EMBER middle_v $&middle"
echo "EMBER done"
quit
.endc
.end
