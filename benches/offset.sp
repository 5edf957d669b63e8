vicrep sense amplifier input offset
* one sample: the bitline split at sense-enable is bisected until the latch
* falls either way with equal input, and the split at the trip is printed

.param dv=0
.param cbl=20f
.param tdev=100p

vsup vvdd 0 {vdd}
vbench vbench 0 {vdd}

* precharge and sense-enable
vpre pre_in 0 pwl(0 0 0.3n 0 0.4n {vdd})
vsae sae_in 0 pwl(0 0 0.7n 0 0.8n {vdd})
xbpre pre_in 0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_2
xbsae sae_in 0 0 vbench vbench sae sky130_fd_sc_hd__buf_4
csae sae 0 40f

* bitline load of a column: 16 unselected cells and the wire past them
xpre bl blb pre_n vvdd precharge
xc0 bl blb 0 vvdd 0 bitcell
xc1 bl blb 0 vvdd 0 bitcell
xc2 bl blb 0 vvdd 0 bitcell
xc3 bl blb 0 vvdd 0 bitcell
xc4 bl blb 0 vvdd 0 bitcell
xc5 bl blb 0 vvdd 0 bitcell
xc6 bl blb 0 vvdd 0 bitcell
xc7 bl blb 0 vvdd 0 bitcell
xc8 bl blb 0 vvdd 0 bitcell
xc9 bl blb 0 vvdd 0 bitcell
xc10 bl blb 0 vvdd 0 bitcell
xc11 bl blb 0 vvdd 0 bitcell
xc12 bl blb 0 vvdd 0 bitcell
xc13 bl blb 0 vvdd 0 bitcell
xc14 bl blb 0 vvdd 0 bitcell
xc15 bl blb 0 vvdd 0 bitcell
cbl bl 0 1.5f
cblb blb 0 1.5f
cblx bl blb 0.5f
* write driver drains, not simulated here
cwd bl 0 0.8f
cwdb blb 0 0.8f

xdut bl blb sae out outb vvdd 0 senseamp
cout out 0 1f
coutb outb 0 1f

* one-sided discharge, as a cell read gives: dv > 0 lowers BL
ibl bl 0 pwl(0 0 0.5n 0 0.51n {max(dv,0)*cbl/tdev} {0.5n+tdev} {max(dv,0)*cbl/tdev} {0.51n+tdev} 0)
iblb blb 0 pwl(0 0 0.5n 0 0.51n {max(-dv,0)*cbl/tdev} {0.5n+tdev} {max(-dv,0)*cbl/tdev} {0.51n+tdev} 0)

.save v(bl) v(blb) v(sae) v(out) v(outb) v(vvdd)

.control
let lo = -0.06
let hi = 0.06
let step = 0
while step < 12
  let mid = (lo + hi)/2
  alterparam dv = $&mid
  reset
  tran 2p 1.6n
  let decision = v(outb)[length(v(outb))-1] - v(out)[length(v(out))-1]
  if decision > 0
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let mid = (lo + hi)/2
alterparam dv = $&mid
reset
tran 2p 1.6n
let half = v(vvdd)[0]/2
let diff = v(blb) - v(bl)
meas tran split find diff when v(sae)=$&half rise=1
let offset_mv = 1000*split
print offset_mv
.endc
.end
