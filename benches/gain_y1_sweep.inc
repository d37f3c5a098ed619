* A(y1) sweep in the held phase 2
* The deck holds the summing nodes through servos on vset_yd and has checked the held point.
* The gain comes from differences of about 40 uV between neighbouring points, so the sweep
* runs at tight tolerances.
set wr_vecnames
set wr_singlescale
option reltol=1e-5 vntol=1e-9
dc vset_yd -0.35 0.35 0.05
let y_v = v(y1p)-v(y1n)
let vid_v = v(xi.sump)-v(xi.sumn)
wrdata gain_y1.dat y_v vid_v
let points = length(y_v)
echo "points = $&points"
