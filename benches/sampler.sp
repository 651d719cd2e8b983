* Sampler bench: offset search and resolution of one tap's MS and MSM samplers

.include ../spice/clock_buffer.sp
.include ../spice/sampler.sp
.include ../spice/cml2cmos.sp

* differential input before the rising edge (level_rise) and before the falling edge (level_fall), and the
* alternating step around them
.param level_rise=0
.param level_fall=0
.param step=0
.param tap_cm={vdd*11/12}
.param edge=0.95n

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

* Tap source. The level changes 0.3 ns after each ring edge, so each sampling edge sees the level of the half
* period before it, and the step flips sign every period so that every decision overturns the one before.
vcm cm 0 {tap_cm}
vlevel_p level_p cm pulse({level_rise/2} {level_fall/2} {edge+0.3n} 20p 20p 980p 2n)
vlevel_n level_n cm pulse({-level_rise/2} {-level_fall/2} {edge+0.3n} 20p 20p 980p 2n)
vstep_p tap_src_p level_p pulse({step/2} {-step/2} {edge+0.3n} 20p 20p 1.98n 4n)
vstep_n tap_src_n level_n pulse({-step/2} {step/2} {edge+0.3n} 20p 20p 1.98n 4n)
rtap_p tap_src_p tap_p 750
rtap_n tap_src_n tap_n 750
cw_tap_p tap_p 0 4.5f
cw_tap_n tap_n 0 4.5f

* one tap: preamplifier, MS sampler, MSM sampler
xpre tap_p tap_n pre_p pre_n vbn_smp vdd 0 preamp
cw_pre_p pre_p 0 3f
cw_pre_n pre_n 0 3f
xms pre_p pre_n ckp ckn ms_p ms_n vbn_smp vdd 0 sampler
xmsm_a pre_p pre_n ckp ckn msm_a_p msm_a_n vbn_smp vdd 0 cml_latch
xmsm_b msm_a_p msm_a_n ckp ckn msm_p msm_n vbn_smp vdd 0 sampler
cw_ms_p ms_p 0 3f
cw_ms_n ms_n 0 3f
cw_msm_p msm_p 0 3f
cw_msm_n msm_n 0 3f
xms_out ms_p ms_n ms_out vbn_smp vdd 0 cml2cmos
xmsm_out msm_p msm_n msm_out vbn_smp vdd 0 cml2cmos
cload_ms ms_out 0 12f
cload_msm msm_out 0 12f

* the other three taps' latches, and the clock converter at tap 3 as in the slice
xdummy1 vdd vdd ck0p ck0n dummy1_p dummy1_n vbn_smp vdd 0 sampler
xdummy2 vdd vdd ck0p ck0n dummy2_p dummy2_n vbn_smp vdd 0 sampler
xdummy3 vdd vdd ck1p ck1n dummy3_p dummy3_n vbn_smp vdd 0 sampler
xdummy4 vdd vdd ck1p ck1n dummy4_p dummy4_n vbn_smp vdd 0 sampler
xdummy5 vdd vdd ck2p ck2n dummy5_p dummy5_n vbn_smp vdd 0 sampler
xdummy6 vdd vdd ck2p ck2n dummy6_p dummy6_n vbn_smp vdd 0 sampler
xdummy7 vdd vdd ck0p ck0n dummy7_p dummy7_n vbn_smp vdd 0 cml_latch
xdummy8 vdd vdd ck1p ck1n dummy8_p dummy8_n vbn_smp vdd 0 cml_latch
xdummy9 vdd vdd ck2p ck2n dummy9_p dummy9_n vbn_smp vdd 0 cml_latch
xclock_out ckp ckn ck500 vbn_smp vdd 0 cml2cmos
cload_ck500 ck500 0 12f

.options method=gear

.control
* Vectors made before the first run stay visible after later runs.
let offset_rise_mv = 0
let offset_fall_mv = 0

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
let fall_second = v(xmsm_b.mp)-v(xmsm_b.mn)
let fall_realigned = v(msm_p)-v(msm_n)
wrdata resolve.txt ck rise_second fall_second fall_realigned v(ms_out) v(msm_out)

print offset_rise_mv offset_fall_mv
.endc
.end
