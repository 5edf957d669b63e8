vicrep input register characterisation

.param t1=100n t2=200n low=0

vsup vdd 0 {vdd}
vbench vbench 0 {vdd}

* flop under test on a sensed supply, 6 fF on Q for a predecoder or write-driver input
vcell vdd vvdd 0
vclkpin clk clk_dut 0
xdut d clk_dut vvdd q qn vvdd 0 dff
cq q 0 6f

* a second flop with a reset pulse in each clock phase
vother vdd vother 0
xreset d clk rn qr qrn vother 0 dff
cqr qr 0 6f
vrn rn_src 0 pwl(0 {vdd} 122n {vdd} 122.1n 0 125n 0 125.1n {vdd} 153n {vdd} 153.1n 0 156n 0 156.1n {vdd})
xrnbuf rn_src 0 0 vbench vbench rn sky130_fd_sc_hd__buf_2

* a third flop for setup and hold, whose D flips at t1 and back at t2
xedge de clk vother qe qen vother 0 dff
cqe qe 0 6f
vde de_src 0 pwl(0 {low*vdd} {t1} {low*vdd} {t1+100p} {(1-low)*vdd} {t2} {(1-low)*vdd} {t2+100p} {low*vdd})
xdebuf de_src 0 0 vbench vbench de sky130_fd_sc_hd__buf_2

* clock at 50 MHz, rising at 10 ns and every 20 ns after
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclkbuf clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

* data steady for four edges, then toggling at every falling clock edge
vd d_src 0 pwl(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0 180n 0 180.1n {vdd})
xdbuf d_src 0 0 vbench vbench d sky130_fd_sc_hd__buf_2

* asleep: header with SLEEP high, every input pin of its flop held at VDD
xheader vdd vsleep vdd 0 header
xasleep d_high clk_high vsleep qs qsn vsleep 0 dff
vdhigh vdd d_high 0
vclkhigh vdd clk_high 0

.control
let setup_low = -300e-12
let setup_high = 700e-12
let hold_low = -500e-12
let hold_high = 500e-12
let setup_rise = 0
let setup_fall = 0
let hold_rise = 0
let hold_fall = 0
let step = 0
let level = 0
let pass = 0
let trial = 0
let flip = 0
let back = 0
let wanted = 0
let half = 0
let vdd_level = 0
let rise_delay = 0
let fall_delay = 0

* energy, clock to Q, reset and the asleep pin current
tran 10p 200n
meas tran clock_charge integ i(vcell) from=9n to=89n
meas tran data_charge integ i(vcell) from=109n to=189n
meas tran clk_pin_charge integ i(vclkpin) from=49.5n to=51.5n
let vdd_level = v(vdd)[0]
let half = vdd_level/2
meas tran clk_q_rise trig v(clk) val=$&half rise=1 td=105n targ v(q) val=$&half rise=1 td=105n
meas tran clk_q_fall trig v(clk) val=$&half rise=1 td=125n targ v(q) val=$&half fall=1 td=125n
meas tran q_set find v(qr) at=119n
meas tran q_reset_low find v(qr) at=127n
meas tran q_reset_high find v(qr) at=159n
meas tran d_pin avg i(vdhigh) from=100n to=200n
meas tran clk_pin avg i(vclkhigh) from=100n to=200n
meas tran rail_asleep avg v(vsleep) from=100n to=200n
let clock_fj = 1e15*vdd_level*clock_charge/4
let toggle_fj = 1e15*vdd_level*data_charge/4
let clk_load_ff = 1e15*clk_pin_charge/vdd_level
let rise_delay = clk_q_rise
let fall_delay = clk_q_fall
let clk_q_ps = 1e12*max(rise_delay, fall_delay)
let reset_ok = (q_set gt vdd_level/2)*(q_reset_low lt vdd_level/2)*(q_reset_high lt vdd_level/2)
let d_pin_na = 1e9*abs(d_pin)
let clk_pin_na = 1e9*abs(clk_pin)
let rail_asleep_mv = 1e3*rail_asleep
print clock_fj
print toggle_fj
print clk_load_ff
print clk_q_ps
print reset_ok
print d_pin_na
print clk_pin_na
print rail_asleep_mv

* setup by bisection, passing where Q follows within 1.1 times the clock to Q
let level = 0
while level lt 2
  let setup_low = -300e-12
  let setup_high = 700e-12
  let step = 0
  while step lt 9
    let trial = (setup_low + setup_high)/2
    let flip = 30e-9 - trial
    alterparam low = $&level
    alterparam t1 = $&flip
    alterparam t2 = 100e-9
    reset
    tran 10p 34n
    meas tran clock_edge when v(clk)=$&half rise=2
    let wanted = clock_edge + 1.1*(1 - level)*rise_delay + 1.1*level*fall_delay
    meas tran q_at find v(qe) at=$&wanted
    let pass = (1 - level)*(q_at gt vdd_level/2) + level*(q_at lt vdd_level/2)
    if pass
      let setup_high = trial
    else
      let setup_low = trial
    end
    let step = step + 1
  end
  if level
    let setup_fall = setup_high
  else
    let setup_rise = setup_high
  end
  let level = level + 1
end

* hold by bisection, D leaving the captured level after the 30 ns edge
let level = 0
while level lt 2
  let hold_low = -500e-12
  let hold_high = 500e-12
  let step = 0
  while step lt 9
    let trial = (hold_low + hold_high)/2
    let back = 30e-9 + trial
    alterparam low = $&level
    alterparam t1 = 20e-9
    alterparam t2 = $&back
    reset
    tran 10p 34n
    meas tran clock_edge when v(clk)=$&half rise=2
    let wanted = clock_edge + 1.1*(1 - level)*rise_delay + 1.1*level*fall_delay
    meas tran q_at find v(qe) at=$&wanted
    meas tran q_end find v(qe) at=33.9n
    let pass = (1 - level)*(q_at gt vdd_level/2)*(q_end gt vdd_level/2) + level*(q_at lt vdd_level/2)*(q_end lt vdd_level/2)
    if pass
      let hold_high = trial
    else
      let hold_low = trial
    end
    let step = step + 1
  end
  if level
    let hold_fall = hold_high
  else
    let hold_rise = hold_high
  end
  let level = level + 1
end

let setup_rise_ps = 1e12*setup_rise
let setup_fall_ps = 1e12*setup_fall
let hold_rise_ps = 1e12*hold_rise
let hold_fall_ps = 1e12*hold_fall
let setup_ps = max(setup_rise_ps, setup_fall_ps)
let hold_ps = max(hold_rise_ps, hold_fall_ps)
print setup_rise_ps
print setup_fall_ps
print hold_rise_ps
print hold_fall_ps
print setup_ps
print hold_ps
.endc
.end
