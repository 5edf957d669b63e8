vicrep bitcell read noise margin
* read butterfly in axes turned by 45 degrees: in each cell one storage node
* is forced to the other node plus or minus sqrt2 u, which traces the curve
* along u, and the square's side is the distance between the two curves

.param span={vdd/sqrt(2)}
vsup vdd 0 {vdd}
vu u 0 0

* both halves read: wordline and bitlines at the rail
xa vdd vdd vdd vdd 0 bitcell
xb vdd vdd vdd vdd 0 bitcell
ba xa.q 0 v = v(xa.qb) + sqrt(2)*v(u)
bb xb.q 0 v = v(xb.qb) - sqrt(2)*v(u)

.dc vu {-span} {span} 1m

.control
run
let side = v(xa.qb) - v(xb.qb) + sqrt(2)*v(u)

* each lobe lies between the metastable point at u = 0 and the outer crossing;
* beyond that the curves part again with the sign of the other lobe, and those
* tails must not count
meas dc u_left when side=0 cross=1
meas dc u_right when side=0 cross=last
meas dc upper max side from=u_left to=0
meas dc lower min side from=0 to=u_right
let rnm_mv = 1000*min(upper, -lower)
print rnm_mv
.endc
.end
