* Sampler block bench: resolution, PRBS decisions and clock quality

.include ../spice/clock_buffer.sp
.include ../spice/sampler.sp
.include ../spice/cml2cmos.sp
.include ../tests/cases/prbs7_2gbd.sp

.param offset=0
.param step=10m
.param data_delay=0.28n

vdd vdd 0 {vdd}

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

* Small-input pair. The input flips sign at every sampling edge of its flop, so each decision overturns the last one.
vsmall_rise_p small_rise_src_p 0 pulse({vdd-0.15+offset/2+step/4} {vdd-0.15+offset/2-step/4} 2.2n 20p 20p 1.98n 4n)
vsmall_rise_n small_rise_src_n 0 pulse({vdd-0.15-offset/2-step/4} {vdd-0.15-offset/2+step/4} 2.2n 20p 20p 1.98n 4n)
vsmall_fall_p small_fall_src_p 0 pulse({vdd-0.15+offset/2+step/4} {vdd-0.15+offset/2-step/4} 3.2n 20p 20p 1.98n 4n)
vsmall_fall_n small_fall_src_n 0 pulse({vdd-0.15-offset/2-step/4} {vdd-0.15-offset/2+step/4} 3.2n 20p 20p 1.98n 4n)
rsmall_rise_p small_rise_src_p small_rise_p 750
rsmall_rise_n small_rise_src_n small_rise_n 750
rsmall_fall_p small_fall_src_p small_fall_p 750
rsmall_fall_n small_fall_src_n small_fall_n 750
xpre_rise small_rise_p small_rise_n pre_rise_p pre_rise_n vbn_smp vdd 0 preamp
xpre_fall small_fall_p small_fall_n pre_fall_p pre_fall_n vbn_smp vdd 0 preamp
xsmall_ms pre_rise_p pre_rise_n ckp ckn small_ms_p small_ms_n vbn_smp vdd 0 sampler
xsmall_msm pre_fall_p pre_fall_n ckp ckn small_msm_p small_msm_n vbn_smp vdd 0 sampler_msm
xsmall_ms_out small_ms_p small_ms_n small_ms_out vbn_smp vdd 0 cml2cmos
xsmall_msm_out small_msm_p small_msm_n small_msm_out vbn_smp vdd 0 cml2cmos

* PRBS pair on tap 2
rprbs_p prbs_src_p tap_p 750
rprbs_n prbs_src_n tap_n 750
xpre_prbs tap_p tap_n pre_prbs_p pre_prbs_n vbn_smp vdd 0 preamp
xprbs_ms pre_prbs_p pre_prbs_n ck2p ck2n prbs_ms_p prbs_ms_n vbn_smp vdd 0 sampler
xprbs_msm pre_prbs_p pre_prbs_n ck2p ck2n prbs_msm_p prbs_msm_n vbn_smp vdd 0 sampler_msm
xprbs_ms_out prbs_ms_p prbs_ms_n prbs_ms_out vbn_smp vdd 0 cml2cmos
xprbs_msm_out prbs_msm_p prbs_msm_n prbs_msm_out vbn_smp vdd 0 cml2cmos

* the other two taps' latches, and the clock converter at tap 3 as in the slice
xdummy1 vdd vdd ck0p ck0n dummy1_p dummy1_n vbn_smp vdd 0 sampler
xdummy2 vdd vdd ck0p ck0n dummy2_p dummy2_n vbn_smp vdd 0 sampler
xdummy3 vdd vdd ck1p ck1n dummy3_p dummy3_n vbn_smp vdd 0 sampler
xdummy4 vdd vdd ck1p ck1n dummy4_p dummy4_n vbn_smp vdd 0 sampler
xdummy5 vdd vdd ck0p ck0n dummy5_p dummy5_n vbn_smp vdd 0 cml_latch
xdummy6 vdd vdd ck1p ck1n dummy6_p dummy6_n vbn_smp vdd 0 cml_latch
xclock_out ckp ckn ck500 vbn_smp vdd 0 cml2cmos

* flop clock pin and wire on each CMOS output
cload_ck500 ck500 0 12f
cload_small_ms small_ms_out 0 12f
cload_small_msm small_msm_out 0 12f
cload_prbs_ms prbs_ms_out 0 12f
cload_prbs_msm prbs_msm_out 0 12f

.tran 5p 62n
.options method=gear

.control
run
let failures = 0
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
let tap = v(tap_p)-v(tap_n)
let ck = v(ckp)-v(ckn)
let rise_out = v(small_ms_p)-v(small_ms_n)
let fall_second = v(xsmall_msm.mp)-v(xsmall_msm.mn)
let fall_out = v(small_msm_p)-v(small_msm_n)

* resolution, rising edge, two decisions of opposite sign
meas tran t_rise_a when ck=0 rise=3
meas tran t_rise_b when ck=0 rise=4
let t_end_a = t_rise_a + 0.95n
let t_end_b = t_rise_b + 0.95n
meas tran settled_rise_a find rise_out at=$&t_end_a
meas tran settled_rise_b find rise_out at=$&t_end_b
let level_a = 0.8*settled_rise_a
let level_b = 0.8*settled_rise_b
meas tran t80_rise_a when rise_out=$&level_a td=$&t_rise_a cross=1
meas tran t80_rise_b when rise_out=$&level_b td=$&t_rise_b cross=1
let resolve_rise_ns = 1e9*(t80_rise_a - t_rise_a)
if t80_rise_b - t_rise_b > t80_rise_a - t_rise_a
  let resolve_rise_ns = 1e9*(t80_rise_b - t_rise_b)
end

* resolution, falling edge, at the second latch before realignment
meas tran t_fall_a when ck=0 fall=3
meas tran t_fall_b when ck=0 fall=4
let t_end_a = t_fall_a + 0.95n
let t_end_b = t_fall_b + 0.95n
meas tran settled_fall_a find fall_second at=$&t_end_a
meas tran settled_fall_b find fall_second at=$&t_end_b
let level_a = 0.8*settled_fall_a
let level_b = 0.8*settled_fall_b
meas tran t80_fall_a when fall_second=$&level_a td=$&t_fall_a cross=1
meas tran t80_fall_b when fall_second=$&level_b td=$&t_fall_b cross=1
let resolve_fall_ns = 1e9*(t80_fall_a - t_fall_a)
if t80_fall_b - t_fall_b > t80_fall_a - t_fall_a
  let resolve_fall_ns = 1e9*(t80_fall_b - t_fall_b)
end

* The same measure at the realigned output must read one clock half plus a latch delay.
let t_end_a = t_fall_a + 1.95n
meas tran settled_realigned find fall_out at=$&t_end_a
let level_a = 0.8*settled_realigned
meas tran t80_realigned when fall_out=$&level_a td=$&t_fall_a cross=1
let resolve_realigned_ns = 1e9*(t80_realigned - t_fall_a)
let latch_delay_ns = resolve_realigned_ns - 1e9*(t_rise_b - t_fall_a)
if latch_delay_ns < 0.01 | latch_delay_ns > 0.5
  echo "FAIL realigned output does not follow the next rising edge"
  let failures = failures + 1
end
if settled_rise_a*settled_rise_b > 0 | settled_fall_a*settled_fall_b > 0
  echo "FAIL small-input decisions did not alternate"
  let failures = failures + 1
end
if settled_rise_a < 0 | settled_fall_a < 0
  echo "FAIL small-input decision has the wrong sign"
  let failures = failures + 1
end

* clock at the latches
meas tran ck_high max v(ckp) from=20n to=40n
meas tran ck_low min v(ckp) from=20n to=40n
meas tran ck_swing_ppd pp ck from=20n to=40n
let ck20 = -0.3*ck_swing_ppd
let ck80 = 0.3*ck_swing_ppd
meas tran ck_t20 when ck=$&ck20 rise=10
meas tran ck_t80 when ck=$&ck80 rise=10
meas tran ck_f80 when ck=$&ck80 fall=10
meas tran ck_f20 when ck=$&ck20 fall=10
let ck_rise_ps = 1e12*(ck_t80 - ck_t20)
let ck_fall_ps = 1e12*(ck_f20 - ck_f80)
meas tran ck_r1 when ck=0 rise=10
meas tran ck_f1 when ck=0 fall=10
meas tran ck_r2 when ck=0 rise=11
let ck_duty_pct = 100*(ck_f1 - ck_r1)/(ck_r2 - ck_r1)
let ring_edge = 0.9n + 50p + 18n
let ck_delay_ps = 1e12*(ck_r1 - ring_edge)

* ck500 duty cycle over ten periods
meas tran ck500_r1 when v(ck500)=$&half rise=10
meas tran ck500_f when v(ck500)=$&half fall=1 td=$&ck500_r1
meas tran ck500_r2 when v(ck500)=$&half rise=20
let ck500_period = (ck500_r2 - ck500_r1)/10
let ck500_duty_pct = 100*(ck500_f - ck500_r1)/ck500_period
if ck500_duty_pct < 45 | ck500_duty_pct > 55
  echo "FAIL ck500 duty cycle out of 45 to 55 %"
  let failures = failures + 1
end

* PRBS decisions, checked against the tap's sign at each sampling edge
let errors = 0
let checked = 0
let k = 6
while k < 28
  meas tran t_edge when ck=0 rise=$&k
  let t_check = t_edge + 1n
  meas tran tap_now find tap at=$&t_edge
  meas tran out_now find v(prbs_ms_out) at=$&t_check
  if (tap_now > 0) ne (out_now > half)
    let errors = errors + 1
  end
  meas tran t_edge when ck=0 fall=$&k
  let t_check = t_edge + 2n
  meas tran tap_now find tap at=$&t_edge
  meas tran out_now find v(prbs_msm_out) at=$&t_check
  if (tap_now > 0) ne (out_now > half)
    let errors = errors + 1
  end
  let checked = checked + 2
  let k = k + 1
end

meas tran supply_ma avg i(vdd) from=20n to=60n
let supply_ma = -1e3*supply_ma

print resolve_rise_ns resolve_fall_ns resolve_realigned_ns latch_delay_ns
print ck_high ck_low ck_swing_ppd ck_rise_ps ck_fall_ps ck_duty_pct ck_delay_ps
print ck500_duty_pct errors checked supply_ma
if errors > 0
  echo "FAIL PRBS decisions wrong"
  let failures = failures + 1
end
if failures > 0
  quit 1
end
.endc
.end
