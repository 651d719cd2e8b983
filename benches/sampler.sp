* Sampler bench: offset search, resolution and realignment margin of one tap's MS and MSM samplers

.include ../spice/clock_buffer.sp
.include ../spice/sampler.sp
.include ../spice/cml2cmos.sp

* differential input before the rising edge (level_rise) and before the falling edge (level_fall), and the
* alternating step around them
.param level_rise=0
.param level_fall=0
.param step=0
.param reverse=0
.param hold_down=0
.param hold_up=0
.param slave_down=0
.param slave_up=0
.param tap_cm={vdd*11/12}
.param edge=0.95n

vdd vdd 0 {vdd}

* 1 V in a nominal run, 0 V in a mismatch sample
vnominal nominal 0 {1-MC_MM_SWITCH}

* bias lines as the bias block makes them
iclk vdd vbn_clk 100u
xclk_diode vbn_clk vbn_clk 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA/um, as in the bias block
ismp vdd vbn_smp 100u
xsmp_diode vbn_smp vbn_smp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA/um, as in the bias block

* ring node, 500 MHz, through a delay-cell load resistance
vring_p ring_src_p 0 pulse({vdd-0.3} {vdd} 0.9n 100p 100p 900p 2n)
vring_n ring_src_n 0 pulse({vdd} {vdd-0.3} 0.9n 100p 100p 900p 2n)
rring_p ring_src_p ring_p 750
rring_n ring_src_n ring_n 750
cring_p ring_p 0 15f
cring_n ring_n 0 15f
* tap 3, the spine's far end and its slowest edge, keeps the names ckp and ckn
xbuffer ring_p ring_n ck0p ck0n ck1p ck1n ck2p ck2n ckp ckn vbn_clk vdd 0 clock_buffer

* Tap source. The level changes 0.3 ns after each ring edge, so each sampling edge sees the level of the half
* period before it, and the step flips sign every period so that every decision overturns the one before.
* The reversal flips sign every period too, but just after each falling edge, so the MSM's first latch
* reopens on the opposite bit at every rising edge.
vcm cm 0 {tap_cm}
vlevel_p level_p cm pulse({level_rise/2} {level_fall/2} {edge+0.3n} 20p 20p 980p 2n)
vlevel_n level_n cm pulse({-level_rise/2} {-level_fall/2} {edge+0.3n} 20p 20p 980p 2n)
vstep_p step_p level_p pulse({step/2} {-step/2} {edge+0.3n} 20p 20p 1.98n 4n)
vstep_n step_n level_n pulse({-step/2} {step/2} {edge+0.3n} 20p 20p 1.98n 4n)
vreverse_p tap_src_p step_p pulse({reverse/2} {-reverse/2} {edge+1.3n} 20p 20p 1.98n 4n)
vreverse_n tap_src_n step_n pulse({-reverse/2} {reverse/2} {edge+1.3n} 20p 20p 1.98n 4n)
rtap_p tap_src_p tap_p 750
rtap_n tap_src_n tap_n 750
cw_tap_p tap_p 0 4.5f
cw_tap_n tap_n 0 4.5f

* one tap: preamplifier, MS sampler, MSM sampler
xpre tap_p tap_n pre_p pre_n vbn_smp vdd 0 preamp
cw_pre_p pre_p 0 3f
cw_pre_n pre_n 0 3f
xms pre_p pre_n ckp ckn ms_p ms_n vbn_smp vdd 0 sampler
xmsm pre_p pre_n ckp ckn msm_p msm_n vbn_smp vdd 0 sampler_msm
cw_ms_p ms_p 0 3f
cw_ms_n ms_n 0 3f
cw_msm_p msm_p 0 3f
cw_msm_n msm_n 0 3f
xms_out ms_p ms_n ms_out vbn_smp vdd 0 cml2cmos
xmsm_out msm_p msm_n msm_out vbn_smp vdd 0 cml2cmos
cload_ms ms_out 0 12f
cload_msm msm_out 0 12f

* Hold replica: a copy of the MSM's slow stage and flop, fed from a latch-like source whose edges fall near
* the first rising edge and rise near the second, each moved by its own parameter. The replicas sit on tap 2,
* whose clock trails tap 3's by about a ps, and are timed against tap 2's own crossings, so that tap 3 carries
* exactly the slice's five latches.
vhold_p hold_src_p 0 pwl(0 {vdd} {edge+hold_down} {vdd} {edge+0.1n+hold_down} {vdd-0.3}
+ {edge+2n+hold_up} {vdd-0.3} {edge+2.1n+hold_up} {vdd})
vhold_n hold_src_n 0 pwl(0 {vdd-0.3} {edge+hold_down} {vdd-0.3} {edge+0.1n+hold_down} {vdd}
+ {edge+2n+hold_up} {vdd} {edge+2.1n+hold_up} {vdd-0.3})
rhold_p hold_src_p hold_front_p 750
rhold_n hold_src_n hold_front_n 750
cw_hold_front_p hold_front_p 0 1.5f
cw_hold_front_n hold_front_n 0 1.5f
xhold_delay hold_front_p hold_front_n hold_late_p hold_late_n vbn_smp vdd 0 cml_delay
cw_hold_late_p hold_late_p 0 1.5f
cw_hold_late_n hold_late_n 0 1.5f
xhold_flop hold_late_p hold_late_n ck2p ck2n hold_q_p hold_q_n vbn_smp vdd 0 sampler

* The same for a slave, with edges near the first and second falling edges, loaded as the MSM's own slave
vslave_p slave_src_p 0 pwl(0 {vdd} {edge+1n+slave_down} {vdd} {edge+1.1n+slave_down} {vdd-0.3}
+ {edge+3n+slave_up} {vdd-0.3} {edge+3.1n+slave_up} {vdd})
vslave_n slave_src_n 0 pwl(0 {vdd-0.3} {edge+1n+slave_down} {vdd-0.3} {edge+1.1n+slave_down} {vdd}
+ {edge+3n+slave_up} {vdd} {edge+3.1n+slave_up} {vdd-0.3})
rslave_p slave_src_p slave_front_p 750
rslave_n slave_src_n slave_front_n 750
cw_slave_front_p slave_front_p 0 1.5f
cw_slave_front_n slave_front_n 0 1.5f
xslave_delay slave_front_p slave_front_n slave_late_p slave_late_n vbn_smp vdd 0 cml_delay
cw_slave_late_p slave_late_p 0 1.5f
cw_slave_late_n slave_late_n 0 1.5f
xslave_latch slave_late_p slave_late_n ck2p ck2n slave_q_p slave_q_n vbn_smp vdd 0 cml_latch
cw_slave_q_p slave_q_p 0 3f
cw_slave_q_n slave_q_n 0 3f
xslave_out slave_q_p slave_q_n slave_out vbn_smp vdd 0 cml2cmos
cload_slave slave_out 0 12f

* the other taps' latches, five a tap with the replicas on tap 2, and the clock converter at tap 3 as in the slice
xdummy1 vdd vdd ck0p ck0n dummy1_p dummy1_n vbn_smp vdd 0 sampler
xdummy2 vdd vdd ck0p ck0n dummy2_p dummy2_n vbn_smp vdd 0 sampler
xdummy3 vdd vdd ck1p ck1n dummy3_p dummy3_n vbn_smp vdd 0 sampler
xdummy4 vdd vdd ck1p ck1n dummy4_p dummy4_n vbn_smp vdd 0 sampler
xdummy5 vdd vdd ck2p ck2n dummy5_p dummy5_n vbn_smp vdd 0 sampler
xdummy7 vdd vdd ck0p ck0n dummy7_p dummy7_n vbn_smp vdd 0 cml_latch
xdummy8 vdd vdd ck1p ck1n dummy8_p dummy8_n vbn_smp vdd 0 cml_latch
xclock_out ckp ckn ck500 vbn_smp vdd 0 cml2cmos
cload_ck500 ck500 0 12f

.options method=gear

.control
* Vectors made before the first run stay visible after later runs.
let offset_rise_mv = 0
let offset_fall_mv = 0
let low_down = -0.15n
let high_down = 0.15n
let low_up = -0.15n
let high_up = 0.15n
let try_down = 0
let try_up = 0
let final_down = 0
let final_up = 0
let low_slave_down = -0.15n
let high_slave_down = 0.15n
let low_slave_up = -0.15n
let high_slave_up = 0.15n
let try_slave_down = 0
let try_slave_up = 0
let final_slave_down = 0
let final_slave_up = 0

* Offset search. Each pass takes the MS decision at the first rising edge and the MSM decision at the first
* falling edge, read at the realigned outputs, and bisects +-64 mV for each sampler at once.
let low_rise = -64m
let high_rise = 64m
let low_fall = -64m
let high_fall = 64m
let pass = 0
while pass < 8
  let try_rise = (low_rise + high_rise)/2
  let try_fall = (low_fall + high_fall)/2
  alterparam level_rise = $&try_rise
  alterparam level_fall = $&try_fall
  reset
  tran 5p 3.5n
  let ms_decision = v(ms_p)-v(ms_n)
  let msm_decision = v(msm_p)-v(msm_n)
  meas tran ms_level find ms_decision at=1.9n
  meas tran msm_level find msm_decision at=3.45n
  if ms_level > 0
    let high_rise = try_rise
  else
    let low_rise = try_rise
  end
  if msm_level > 0
    let high_fall = try_fall
  else
    let low_fall = try_fall
  end
  let pass = pass + 1
end
let offset_rise = (low_rise + high_rise)/2
let offset_fall = (low_fall + high_fall)/2
let offset_rise_mv = 1e3*offset_rise
let offset_fall_mv = 1e3*offset_fall
* A search that runs to the end of its range has found an offset beyond 64 mV. The range end is printed,
* which fails the offset rows, and the resolution is still measured there.
if abs(offset_rise) > 63m | abs(offset_fall) > 63m
  echo "note: the offset search ran to the end of its +-64 mV range"
end

* Resolution, 20 mVppd about each sampler's own offset. The post script reads the waveforms.
alterparam level_rise = $&offset_rise
alterparam level_fall = $&offset_fall
alterparam step = 20m
reset
tran 5p 8n
set wr_singlescale
set wr_vecnames
let ck = v(ckp)-v(ckn)
let rise_second = v(ms_p)-v(ms_n)
let fall_second = v(xmsm.mp)-v(xmsm.mn)
let fall_realigned = v(msm_p)-v(msm_n)
wrdata resolve.txt ck rise_second fall_second fall_realigned v(ms_out) v(msm_out)

* The realignment runs serve the margin row, which is judged on nominal runs, so a mismatch sample skips them
* and says so in a file of its own.
meas tran nominal_run find v(nominal) at=1n
if nominal_run > 0.5
* Realignment. A full line swing that reverses between each falling edge and the next rising edge makes the
* MSM's first latch reopen on the opposite bit, and its master one edge later. The post script times the
* changes at the master's and the slave's inputs.
  alterparam level_rise = 0
  alterparam level_fall = 0
  alterparam step = 0
  alterparam reverse = 0.6
  reset
  tran 5p 6.6n
  let ck = v(ckp)-v(ckn)
  let master_in = v(xmsm.late_p)-v(xmsm.late_n)
  let master_out = v(xmsm.mp)-v(xmsm.mn)
  let slave_in = v(xmsm.master_late_p)-v(xmsm.master_late_n)
  let slave_out = v(msm_p)-v(msm_n)
  wrdata realign.txt ck master_in master_out slave_in slave_out
  alterparam reverse = 0

* Hold of the replica master and slave. Each pass reads the master's held decision 0.8 ns after the first
* and second rising edges and the slave's after the first and second falling edges, and bisects each edge's
* time between one the latch takes and one it ignores.
  let pass = 0
  while pass < 7
    let try_down = (low_down + high_down)/2
    let try_up = (low_up + high_up)/2
    alterparam hold_down = $&try_down
    alterparam hold_up = $&try_up
    let try_slave_down = (low_slave_down + high_slave_down)/2
    let try_slave_up = (low_slave_up + high_slave_up)/2
    alterparam slave_down = $&try_slave_down
    alterparam slave_up = $&try_slave_up
    reset
    tran 5p 5n
    let ck = v(ck2p)-v(ck2n)
    let replica_out = v(xhold_flop.mp)-v(xhold_flop.mn)
    meas tran t_first when ck=0 rise=1
    meas tran t_second when ck=0 rise=2
    let read_down = t_first + 0.8n
    let read_up = t_second + 0.8n
    let slave_replica = v(slave_q_p)-v(slave_q_n)
    meas tran f_first when ck=0 fall=1
    meas tran f_second when ck=0 fall=2
    let read_slave_down = f_first + 0.8n
    let read_slave_up = f_second + 0.8n
    meas tran held_slave_down find slave_replica at=$&read_slave_down
    meas tran held_slave_up find slave_replica at=$&read_slave_up
    if held_slave_down > 0
      let high_slave_down = try_slave_down
    else
      let low_slave_down = try_slave_down
    end
    if held_slave_up < 0
      let high_slave_up = try_slave_up
    else
      let low_slave_up = try_slave_up
    end
    meas tran held_down find replica_out at=$&read_down
    meas tran held_up find replica_out at=$&read_up
    if held_down > 0
      let high_down = try_down
    else
      let low_down = try_down
    end
    if held_up < 0
      let high_up = try_up
    else
      let low_up = try_up
    end
    let pass = pass + 1
  end
  print low_down high_down low_up high_up low_slave_down high_slave_down low_slave_up high_slave_up > hold_bounds.txt

* One step past the earliest edges that the replicas ignored, timed by the post script. At the bisection's
* own ends the decision can turn on a fraction of a ps, and the step keeps the timed edge clear of that.
  let final_down = 2*high_down - low_down
  let final_up = 2*high_up - low_up
  alterparam hold_down = $&final_down
  alterparam hold_up = $&final_up
  let final_slave_down = 2*high_slave_down - low_slave_down
  let final_slave_up = 2*high_slave_up - low_slave_up
  alterparam slave_down = $&final_slave_down
  alterparam slave_up = $&final_slave_up
  reset
  tran 5p 5n
  let ck = v(ck2p)-v(ck2n)
  let replica_in = v(hold_late_p)-v(hold_late_n)
  let replica_out = v(xhold_flop.mp)-v(xhold_flop.mn)
  let slave_replica_in = v(slave_late_p)-v(slave_late_n)
  let slave_replica_out = v(slave_q_p)-v(slave_q_n)
  wrdata hold.txt ck replica_in replica_out slave_replica_in slave_replica_out
else
  print nominal_run > realign_skipped.txt
end

print offset_rise_mv offset_fall_mv
.endc
.end
