* kit: sky130_fd_sc_hd__fa_1 in the compare and vmin fixtures
*
* The kit's adder is driven and loaded as the osa adders are in compare.sp,
* with the same input ramps but its own edge spacing, kit_h, of
* settle_window_ns, because at 0.5 V it is far slower than they are: at tt
* its CIN to S delay was about 7 us, and at ss, -40 C one S edge took 54 ms.
* The 4-bit chain of vmin.sp follows, with the corner's own windows. Each
* tran and op opens a plot of its own, so every value that outlives one is
* kept in a variable.

* Gear integration, because trapezoidal steps of window / 200 rang by up
* to 40 mV on settled outputs in the functional sweep
.option method=gear

* Timing
.param kit_h = {settle_window_ns*1e-9}
.param h = {half_period_ns*1e-9}
.param r = {h/100}
.csparam kit_h = {kit_h}
.csparam h = {h}
.csparam settle = {settle_window_ns*1e-9}
.csparam vdd = {vdd}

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

* Driver inputs
* The drivers invert, so each source is the complement of its input. The
* vector sequence (A B CIN) from edge 1 to edge 20, starting from 000, is
* 100 101 100 110 111 011 010 011 001 000 110 001 101 010 111 000 011 100
* 110 000; edges 2 and 3 move CIN alone with A = 1 and B = 0, so that COUT
* and S follow it.
vsa sa 0 dc {vdd} pwl(0 {vdd}
+ {1*kit_h} {vdd} {1*kit_h+r} 0 {6*kit_h} 0 {6*kit_h+r} {vdd} {11*kit_h} {vdd} {11*kit_h+r} 0
+ {12*kit_h} 0 {12*kit_h+r} {vdd} {13*kit_h} {vdd} {13*kit_h+r} 0 {14*kit_h} 0 {14*kit_h+r} {vdd}
+ {15*kit_h} {vdd} {15*kit_h+r} 0 {16*kit_h} 0 {16*kit_h+r} {vdd} {18*kit_h} {vdd} {18*kit_h+r} 0
+ {20*kit_h} 0 {20*kit_h+r} {vdd})
vsb sb 0 dc {vdd} pwl(0 {vdd}
+ {4*kit_h} {vdd} {4*kit_h+r} 0 {9*kit_h} 0 {9*kit_h+r} {vdd} {11*kit_h} {vdd} {11*kit_h+r} 0
+ {12*kit_h} 0 {12*kit_h+r} {vdd} {14*kit_h} {vdd} {14*kit_h+r} 0 {16*kit_h} 0 {16*kit_h+r} {vdd}
+ {17*kit_h} {vdd} {17*kit_h+r} 0 {18*kit_h} 0 {18*kit_h+r} {vdd} {19*kit_h} {vdd} {19*kit_h+r} 0
+ {20*kit_h} 0 {20*kit_h+r} {vdd})
vscin scin 0 dc {vdd} pwl(0 {vdd}
+ {2*kit_h} {vdd} {2*kit_h+r} 0 {3*kit_h} 0 {3*kit_h+r} {vdd} {5*kit_h} {vdd} {5*kit_h+r} 0
+ {7*kit_h} 0 {7*kit_h+r} {vdd} {8*kit_h} {vdd} {8*kit_h+r} 0 {10*kit_h} 0 {10*kit_h+r} {vdd}
+ {12*kit_h} {vdd} {12*kit_h+r} 0 {14*kit_h} 0 {14*kit_h+r} {vdd} {15*kit_h} {vdd} {15*kit_h+r} 0
+ {16*kit_h} 0 {16*kit_h+r} {vdd} {17*kit_h} {vdd} {17*kit_h+r} 0 {18*kit_h} 0 {18*kit_h+r} {vdd})

* sky130_fd_sc_hd__fa_1
* Zero-volt sources on the adder's supply pins and inputs give its leakage
* from the currents that return to ground, and the supply side beside it.
vkit vdd_kit 0 {vdd}
vkit_ref vdd_kit_ref 0 {vdd}
vkit_load vdd_kit_load 0 {vdd}
vkit_gnd gnd_kit 0 0
vkit_nb nb_kit 0 0
xkit_da sa a_kit vdd_kit 0 bench_inv
xkit_db sb b_kit vdd_kit 0 bench_inv
xkit_dc scin cin_kit vdd_kit 0 bench_inv
vkit_pa a_kit a_kit_pin 0
vkit_pb b_kit b_kit_pin 0
vkit_pcin cin_kit cin_kit_pin 0
vkit_vpb vdd_kit vpb_kit 0
vkit_pwr vdd_kit pwr_kit 0
xkit a_kit_pin b_kit_pin cin_kit_pin gnd_kit nb_kit vpb_kit pwr_kit cout_kit s_kit sky130_fd_sc_hd__fa_1
xkit_lc cout_kit vdd_kit_load 0 bench_fo4
xkit_ls s_kit vdd_kit_load 0 bench_fo4
xkit_ra sa a_kit_ref vdd_kit_ref 0 bench_inv
xkit_rb sb b_kit_ref vdd_kit_ref 0 bench_inv
xkit_rc scin cin_kit_ref vdd_kit_ref 0 bench_inv

* CIN driver input, high until the first edge so that CIN0 starts low
vchain_scin chain_scin 0 pulse(0.8 0 1 1 1 1 4)

* sky130_fd_sc_hd__fa_1 chain
vchain vdd_chain 0 0.8
vchain_load vdd_chain_load 0 0.8
xchain_dc chain_scin cin0_chain vdd_chain 0 bench_inv
xchain0 vdd_chain 0 cin0_chain 0 0 vdd_chain vdd_chain cin1_chain s0_chain sky130_fd_sc_hd__fa_1
xchain1 vdd_chain 0 cin1_chain 0 0 vdd_chain vdd_chain cin2_chain s1_chain sky130_fd_sc_hd__fa_1
xchain2 vdd_chain 0 cin2_chain 0 0 vdd_chain vdd_chain cin3_chain s2_chain sky130_fd_sc_hd__fa_1
xchain3 vdd_chain 0 cin3_chain 0 0 vdd_chain vdd_chain cout_chain s3_chain sky130_fd_sc_hd__fa_1
xchain_ls0 s0_chain vdd_chain_load 0 bench_fo4
xchain_ls1 s1_chain vdd_chain_load 0 bench_fo4
xchain_ls2 s2_chain vdd_chain_load 0 bench_fo4
xchain_ls3 s3_chain vdd_chain_load 0 bench_fo4
xchain_lc cout_chain vdd_chain_load 0 bench_fo4

.control
let mid = vdd / 2
let low = 0.2 * vdd
let high = 0.8 * vdd
let none = -1e30

* Run twenty edges
let tstop = 21 * kit_h
let tmax = kit_h / 400
tran $&tmax $&tstop 0 $&tmax

* Measure edges 2 (CIN rises) and 3 (CIN falls)
* A delay counts only when its output sat within 10% of its old rail when the
* edge came, and crossed 50% before the next edge.
let t2 = 2 * kit_h
let t3 = 3 * kit_h
let t4 = 4 * kit_h

* sky130_fd_sc_hd__fa_1 delays and input slew
let kit_cin_up = none
let kit_cout_up = none
let kit_s_down = none
let kit_cin_down = none
let kit_cout_down = none
let kit_s_up = none
let kit_cin_slew = none
let kit_cout_before2 = none
let kit_s_before2 = none
let kit_cout_before3 = none
let kit_s_before3 = none
meas tran kit_cin_up when v(cin_kit)=$&mid rise=1 td=$&t2
meas tran kit_cout_up when v(cout_kit)=$&mid rise=1 td=$&t2
meas tran kit_s_down when v(s_kit)=$&mid fall=1 td=$&t2
meas tran kit_cin_down when v(cin_kit)=$&mid fall=1 td=$&t3
meas tran kit_cout_down when v(cout_kit)=$&mid fall=1 td=$&t3
meas tran kit_s_up when v(s_kit)=$&mid rise=1 td=$&t3
meas tran kit_cout_before2 find v(cout_kit) at=$&t2
meas tran kit_s_before2 find v(s_kit) at=$&t2
meas tran kit_cout_before3 find v(cout_kit) at=$&t3
meas tran kit_s_before3 find v(s_kit) at=$&t3
meas tran kit_cin_slew trig v(cin_kit) val=$&low rise=1 td=$&t2 targ v(cin_kit) val=$&high rise=1 td=$&t2
let kit_cout_settled = kit_cout_before2 gt none & kit_cout_before2 lt 0.1 * vdd & kit_cout_before3 gt 0.9 * vdd
if kit_cout_settled & kit_cin_up > none & kit_cout_up > none & kit_cout_up < t3 & kit_cin_down > none & kit_cout_down > none & kit_cout_down < t4
  let cin_cout_ns = (kit_cout_up - kit_cin_up + kit_cout_down - kit_cin_down) / 2 * 1e9
  echo "cin_cout_ns = $&cin_cout_ns"
end
let kit_s_settled = kit_s_before2 gt 0.9 * vdd & kit_s_before3 gt none & kit_s_before3 lt 0.1 * vdd
if kit_s_settled & kit_cin_up > none & kit_s_down > none & kit_s_down < t3 & kit_cin_down > none & kit_s_up > none & kit_s_up < t4
  let cin_s_ns = (kit_s_down - kit_cin_up + kit_s_up - kit_cin_down) / 2 * 1e9
  echo "cin_s_ns = $&cin_s_ns"
end
if kit_cin_slew > none
  let cin_slew_ns = kit_cin_slew * 1e9
  echo "cin_slew_ns = $&cin_slew_ns"
end

* sky130_fd_sc_hd__fa_1 energy per add, less its unloaded drivers
let kit_charge = none
let kit_charge_ref = none
meas tran kit_charge integ i(vkit) from=$&kit_h to=$&tstop
meas tran kit_charge_ref integ i(vkit_ref) from=$&kit_h to=$&tstop
if kit_charge > none & kit_charge_ref > none
  let energy_fj = (kit_charge_ref - kit_charge) * vdd / 20 * 1e15
  echo "energy_fj = $&energy_fj"
end

* Supply sweeps of the 4-bit chain
set chain_top = 0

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

  set chain_run = 1
  set chain_last = 0
  foreach step_mv 800 775 750 725 700 675 650 625 600 575 550 525 500 475 450 425 400 375 350 325 300 275 250 225 200 175 150
    if $chain_run > 0
      let level = $step_mv / 1000
      alter vchain dc = $&level
      alter vchain_load dc = $&level
      alter @vchain_scin[pulse] = [ $&level 0 $t0 $ramp $ramp $width $period ]
      tran $tmax $tstop 0 $tmax
      let supply = $step_mv / 1000
      let low = 0.1 * supply
      let high = 0.9 * supply
      let mid = 0.5 * supply

      * Chain: the end of each window after CIN0 crosses
      let chain_cin_up = -1e30
      let chain_cin_down = -1e30
      meas tran chain_cin_up when v(cin0_chain)=$&mid rise=1
      meas tran chain_cin_down when v(cin0_chain)=$&mid fall=1 td=$t1
      let settled = 1
      let at_rise = chain_cin_up + $window
      let at_fall = chain_cin_down + $window
      if chain_cin_up < 0 | chain_cin_down < 0 | at_rise > $t1 | at_fall > $tstop
        let settled = 0
        let at_rise = $t1
        let at_fall = $tstop
      end

      * Chain: S = 0000 after CIN rises and 1111 after it falls
      foreach node s0_chain s1_chain s2_chain s3_chain
        let level_rise = 1e30
        let level_fall = -1e30
        meas tran level_rise find v($node) at=$&at_rise
        meas tran level_fall find v($node) at=$&at_fall
        if level_rise > low | level_fall < high
          let settled = 0
        end
      end

      * Chain: COUT = 1 after CIN rises and 0 after it falls
      let level_rise = -1e30
      let level_fall = 1e30
      meas tran level_rise find v(cout_chain) at=$&at_rise
      meas tran level_fall find v(cout_chain) at=$&at_fall
      if level_rise < high | level_fall > low
        let settled = 0
      end

      if settled > 0
        set chain_last = $step_mv
      else
        set chain_run = 0
      end
    end
  end

  * Chain figures of this sweep
  if $chain_last > 0
    if $sweep < 2
      echo "vmin_clk_mv = $chain_last"
    else
      echo "vmin_mv = $chain_last"
    end
  else
    set chain_top = 1
  end
end

if $chain_top > 0
  echo "fails_at_top = 1"
end

* Leakage in the eight input states
* Each state is reached by a transient of 1000 settle windows from state 000,
* and its leakage is the mean over the last tenth of the run, once it differs
* by under 3% from the mean over the tenth before. A single point is not
* used, because at ss, -40 C the ground return of a settled state jitters by
* up to 40% from point to point, while the means of two tenths agree within
* 1%. A plain op cannot be trusted there either: where Newton, gmin and source
* stepping fail, ngspice falls back to a short transient that can leave S and
* COUT on their rails while inner nodes still move, and an op seeded with
* .nodeset from the last point of a long transient did not converge in states
* 011 and 101. The leakage is taken from the currents that return to ground
* through the adder's VGND and VNB and its low inputs. The supply side (VPWR,
* VPB and the high inputs) is printed beside it. The chain is switched off
* first.
alter vchain dc = 0
alter vchain_load dc = 0
alter @vchain_scin[pulse] = [ 0 0 1 1 1 1 4 ]
let seed_step = settle / 10
let seed_stop = 1000 * settle
let seed_max = seed_stop / 1000
let seed_edge = seed_step + h / 100
let seed_early = 0.8 * seed_stop
let seed_late = 0.9 * seed_stop
set seed_step = $&seed_step
set seed_stop = $&seed_stop
set seed_max = $&seed_max
set seed_edge = $&seed_edge
set seed_early = $&seed_early
set seed_late = $&seed_late
set kit_leak_ok = 1
foreach state 0 1 2 3 4 5 6 7
  * The drivers invert, so each source is the complement of its input
  let low_a = 1 - floor($state / 4)
  let low_b = 1 - floor($state / 2) + 2 * floor($state / 4)
  let low_cin = 1 - $state + 2 * floor($state / 2)
  let bits = 3 - low_a - low_b - low_cin
  let want_cout = floor(bits / 2)
  let want_s = bits - 2 * floor(bits / 2)
  let level_a = low_a * vdd
  let level_b = low_b * vdd
  let level_cin = low_cin * vdd
  set low_a = $&low_a
  set low_b = $&low_b
  set low_cin = $&low_cin
  set want_cout = $&want_cout
  set want_s = $&want_s
  set level_a = $&level_a
  set level_b = $&level_b
  set level_cin = $&level_cin
  alter @vsa[pwl] = [ 0 $&vdd $seed_step $&vdd $seed_edge $level_a ]
  alter @vsb[pwl] = [ 0 $&vdd $seed_step $&vdd $seed_edge $level_b ]
  alter @vscin[pwl] = [ 0 $&vdd $seed_step $&vdd $seed_edge $level_cin ]
  tran $seed_max $seed_stop 0 $seed_max

  * Ground return and supply side over the last two tenths, in pW
  let ground = (i(vkit_gnd) + i(vkit_nb) - $low_a * i(vkit_pa) - $low_b * i(vkit_pb) - $low_cin * i(vkit_pcin)) * vdd * 1e12
  let supply = (i(vkit_pwr) + i(vkit_vpb) + (1 - $low_a) * i(vkit_pa) + (1 - $low_b) * i(vkit_pb) + (1 - $low_cin) * i(vkit_pcin)) * vdd * 1e12
  let leak_early = -1e30
  let leak_late = -1e30
  let supply_late = -1e30
  meas tran leak_early avg ground from=$seed_early to=$seed_late
  meas tran leak_late avg ground from=$seed_late to=$seed_stop
  meas tran supply_late avg supply from=$seed_late to=$seed_stop
  let last = length(time) - 1
  echo "kit_leak_$state = $&leak_late"
  echo "kit_supply_$state = $&supply_late"
  set kit_leak_$state = $&leak_late
  set kit_supply_$state = $&supply_late

  * The state counts only with settled outputs and a settled ground return.
  * A run cut short, and a mean window past the end of the run, which meas
  * reports as 0 without an error, stop the figure.
  if time[last] < 0.999 * $seed_stop
    set kit_leak_ok = 0
    echo "sky130_fd_sc_hd__fa_1 in state $state: the run stopped early"
  end
  if leak_early <= 0 | leak_late <= 0 | supply_late < -1e29
    set kit_leak_ok = 0
    echo "sky130_fd_sc_hd__fa_1 in state $state: a mean of the ground return is not positive"
  end
  if abs(v(cout_kit)[last] - $want_cout * vdd) > 0.1 * vdd
    set kit_leak_ok = 0
    echo "sky130_fd_sc_hd__fa_1 in state $state: COUT is off its rail"
  end
  if abs(v(s_kit)[last] - $want_s * vdd) > 0.1 * vdd
    set kit_leak_ok = 0
    echo "sky130_fd_sc_hd__fa_1 in state $state: S is off its rail"
  end
  if abs(leak_late - leak_early) > 0.03 * abs(leak_late)
    set kit_leak_ok = 0
    echo "sky130_fd_sc_hd__fa_1 in state $state: the ground return still moves"
  end
  destroy all
end

if $kit_leak_ok > 0
  let leak_pw = ($kit_leak_0 + $kit_leak_1 + $kit_leak_2 + $kit_leak_3 + $kit_leak_4 + $kit_leak_5 + $kit_leak_6 + $kit_leak_7) / 8
  let leak_supply_pw = ($kit_supply_0 + $kit_supply_1 + $kit_supply_2 + $kit_supply_3 + $kit_supply_4 + $kit_supply_5 + $kit_supply_6 + $kit_supply_7) / 8
  echo "leak_pw = $&leak_pw"
  echo "leak_supply_pw = $&leak_supply_pw"
else
  echo "sky130_fd_sc_hd__fa_1 leakage not printed: a state did not settle"
end
.endc
