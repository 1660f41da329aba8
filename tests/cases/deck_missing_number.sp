* runner test: a result that names no vector
v1 top 0 1.2
r1 top 0 1k
.control
set noaskquit
op
echo "EMBER level_v $&nothing"
echo "EMBER done"
quit
.endc
.end
