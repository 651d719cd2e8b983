* Kosrin ring oscillator at one band and fine code
.include spice/bias.sp
.include spice/delay_ring.sp

.param band=6 fine=88

* code bits
.param band0={band-2*floor(band/2)} band1={floor(band/2)-2*floor(band/4)}
+ band2={floor(band/4)-2*floor(band/8)} band3={floor(band/8)-2*floor(band/16)}
.param fine0={fine-2*floor(fine/2)} fine1={floor(fine/2)-2*floor(fine/4)}
+ fine2={floor(fine/4)-2*floor(fine/8)} fine3={floor(fine/8)-2*floor(fine/16)}
+ fine4={floor(fine/16)-2*floor(fine/32)} fine5={floor(fine/32)-2*floor(fine/64)}
+ fine6={floor(fine/64)-2*floor(fine/128)} fine7={floor(fine/128)-2*floor(fine/256)}

vdd vdd 0 {vdd}
iref vdd iref 50u
vband0 band0 0 {vdd*band0}
vband1 band1 0 {vdd*band1}
vband2 band2 0 {vdd*band2}
vband3 band3 0 {vdd*band3}
vfine0 fine0 0 {vdd*fine0}
vfine1 fine1 0 {vdd*fine1}
vfine2 fine2 0 {vdd*fine2}
vfine3 fine3 0 {vdd*fine3}
vfine4 fine4 0 {vdd*fine4}
vfine5 fine5 0 {vdd*fine5}
vfine6 fine6 0 {vdd*fine6}
vfine7 fine7 0 {vdd*fine7}
vstart start 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

* The line input is held static, so only the ring moves.
vinp inp 0 {vdd-0.15}
vinn inn 0 {vdd-0.35}

xbias iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vbn vbn_ctle vbn_buf vbn_smp vbn_clk vcm vdd 0 bias
xring inp inn t0p t0n t1p t1n t2p t2n t3p t3n clkp clkn vbn vbn_buf start vdd 0 delay_ring

* clock buffer input stage
xclkin_p clk_outn clkp clk_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ clock buffer input, 4 um a side
xclkin_n clk_outp clkn clk_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ clock buffer input, 4 um a side
xclk_tail clk_tail vbn_clk 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 200 uA at 10 uA/um
xclk_loadp vdd clk_outp 0 sky130_fd_pr__res_high_po w=1 l=4 $ about 1.7 kohm for 300 mV at 200 uA
xclk_loadn vdd clk_outn 0 sky130_fd_pr__res_high_po w=1 l=4 $ about 1.7 kohm for 300 mV at 200 uA

* sampler inputs at the taps
.subckt sampler_inputs inp inn sink vss
xap sink inp sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sampler input, fixed at 2 um
xbp sink inp sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sampler input, fixed at 2 um
xan sink inn sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sampler input, fixed at 2 um
xbn sink inn sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sampler input, fixed at 2 um
.ends sampler_inputs
xtap0 t0p t0n 0 0 sampler_inputs
xtap1 t1p t1n 0 0 sampler_inputs
xtap2 t2p t2n 0 0 sampler_inputs
xtap3 t3p t3n 0 0 sampler_inputs

* The step is capped at 20 ps, because a 40 ps cap moved the ring frequency by 1.6 %.
.tran 5p 40n 0 20p

.control
run
let clock = v(clkp)-v(clkn)

* period over the last ten cycles
let rise_last = 0
let fall_last = 0
meas tran rise_last when clock=0 rise=last
meas tran fall_last when clock=0 fall=last
let half = abs(rise_last-fall_last)
let window_start = rise_last-21*half
if half < 100p | window_start < 4n
  echo ring_error = no steady oscillation after start
  quit 1
end
let rise_first = 0
let swing = 0
meas tran rise_first when clock=0 rise=1 td=$&window_start
meas tran swing pp clock from=$&window_start to=$&rise_last
if swing < 0.3 | rise_first <= window_start
  echo ring_error = swing or crossing lost
  quit 1
end
let ring_mhz = 10/(rise_last-rise_first)/1e6
echo ring_mhz = $&ring_mhz
quit 0
.endc
.end
