* vmin chain: least supply of a 4-bit ripple chain, A = 1111, B = 0000, CIN toggling
*
* benches/vmin.py runs this deck once for each chain, in a folder of its own
* that holds the corner's header, the extracted cells and vmin_adder, which
* is the chain's cell with its ports taken by name.
*
* The chain has its own supply (vchain), a minimum inverter on that supply
* drives CIN0, and S[3:0] and COUT3 each drive four minimum inverters on
* vload. Both supplies fall from 800 mV in 25 mV steps. At each step CIN0
* rises and then falls, and every S and COUT3 must be within 10% of its rail
* one window after each CIN0 edge crosses half the supply; an output in the
* band then has stayed in it since it last crossed into it. A level that
* cannot be measured counts as a failure. A sweep stops at its first failure
* and reports the step above it, or 150 mV when no step fails. The clock
* sweep uses a window of half_period_ns, the functional sweep
* settle_window_ns.

.include header.spice
.include cells.spice
.include adder.spice

* Gear integration, because trapezoidal steps of window / 200 rang by up
* to 40 mV on settled outputs in the functional sweep
.option method=gear

* Timing
.param h = {half_period_ns*1e-9}
.csparam h = {h}
.csparam settle = {settle_window_ns*1e-9}

* Minimum inverter of the drivers and loads
.subckt bench_inv in out vpwr vgnd
xn out in vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xp out in vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends

* Fan-out of four minimum inverters
.subckt bench_fo4 in vpwr vgnd
x1 in out1 vpwr vgnd bench_inv
x2 in out2 vpwr vgnd bench_inv
x3 in out3 vpwr vgnd bench_inv
x4 in out4 vpwr vgnd bench_inv
.ends

* CIN driver input, high until the first edge so that CIN0 starts low
vscin scin 0 pulse(0.8 0 1 1 1 1 4)

* Chain
vchain vdd_chain 0 0.8
vload vdd_load 0 0.8
xdriver scin cin0 vdd_chain 0 bench_inv
xadder0 vdd_chain 0 cin0 0 0 vdd_chain vdd_chain cin1 s0 vmin_adder
xadder1 vdd_chain 0 cin1 0 0 vdd_chain vdd_chain cin2 s1 vmin_adder
xadder2 vdd_chain 0 cin2 0 0 vdd_chain vdd_chain cin3 s2 vmin_adder
xadder3 vdd_chain 0 cin3 0 0 vdd_chain vdd_chain cout s3 vmin_adder
xload_s0 s0 vdd_load 0 bench_fo4
xload_s1 s1 vdd_load 0 bench_fo4
xload_s2 s2 vdd_load 0 bench_fo4
xload_s3 s3 vdd_load 0 bench_fo4
xload_cout cout vdd_load 0 bench_fo4

.control
* Each tran opens a plot of its own, so the sweep state is kept in variables.
set top = 0

foreach sweep 1 2
  if $sweep < 2
    let window = h
  else
    let window = settle
  end

  * Source edges two windows apart; each chain is checked one window after
  * its own CIN0 crosses half the supply, so the driver's delay is not the
  * chain's
  let t0 = h / 10
  let ramp = h / 100
  let width = 2 * window - ramp
  let period = 8 * window
  let t1 = t0 + 2 * window
  let tstop = t0 + 4 * window
  let tmax = window / 200
  set window = $&window
  set t0 = $&t0
  set ramp = $&ramp
  set width = $&width
  set period = $&period
  set t1 = $&t1
  set tstop = $&tstop
  set tmax = $&tmax

  set going = 1
  set last = 0
  foreach step_mv 800 775 750 725 700 675 650 625 600 575 550 525 500 475 450 425 400 375 350 325 300 275 250 225 200 175 150
    if $going > 0
      let level = $step_mv / 1000
      alter vchain dc = $&level
      alter vload dc = $&level
      alter @vscin[pulse] = [ $&level 0 $t0 $ramp $ramp $width $period ]
      tran $tmax $tstop 0 $tmax
      let supply = $step_mv / 1000
      let low = 0.1 * supply
      let high = 0.9 * supply
      let mid = 0.5 * supply

      * End of each window after CIN0 crosses
      let cin_up = -1e30
      let cin_down = -1e30
      meas tran cin_up when v(cin0)=$&mid rise=1
      meas tran cin_down when v(cin0)=$&mid fall=1 td=$t1
      let settled = 1
      let at_rise = cin_up + $window
      let at_fall = cin_down + $window
      if cin_up < 0 | cin_down < 0 | at_rise > $t1 | at_fall > $tstop
        let settled = 0
        let at_rise = $t1
        let at_fall = $tstop
      end

      * S = 0000 after CIN rises and 1111 after it falls
      foreach node s0 s1 s2 s3
        let level_rise = 1e30
        let level_fall = -1e30
        meas tran level_rise find v($node) at=$&at_rise
        meas tran level_fall find v($node) at=$&at_fall
        if level_rise > low | level_fall < high
          let settled = 0
        end
      end

      * COUT = 1 after CIN rises and 0 after it falls
      let level_rise = -1e30
      let level_fall = 1e30
      meas tran level_rise find v(cout) at=$&at_rise
      meas tran level_fall find v(cout) at=$&at_fall
      if level_rise < high | level_fall > low
        let settled = 0
      end

      if settled > 0
        set last = $step_mv
      else
        set going = 0
      end
    end
  end

  * Figures of this sweep
  if $last > 0
    if $sweep < 2
      echo "clk_mv = $last"
    else
      echo "mv = $last"
    end
  else
    set top = 1
  end
end

if $top > 0
  echo "fails_at_top = 1"
end
.endc
