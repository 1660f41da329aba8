* runner test: a node that has no DC solution
v1 top 0 1.2
r1 top a 1k
ba a 0 v = v(a) + 1
.control
set noaskquit
op
let level = v(a)
echo "EMBER level_v $&level"
echo "EMBER done"
quit
.endc
.end
