* runner test: a deck that stops before its last line
v1 top 0 1.2
r1 top 0 1k
.control
set noaskquit
op
quit
echo "EMBER done"
.endc
.end
