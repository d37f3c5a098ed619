Divider body for the runner test
v1 top 0 {vtop}
r1 top mid 1k
r2 mid 0 3k
.control
op
let half = v(mid)
echo "mid_v = $&half"
.endc
.end
