* Kosrin delay line taps on PRBS7 at 2 GBd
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

* PRBS7 source
* Levels sit 100 mV either side of vdd-0.25 and ramps are 50 ps, which is 30 ps from 20 to 80 %.
.param high={vdd-0.15} low={vdd-0.35}
vdatap datap 0 pwl(
+ 0n {low} 5.5n {low} 5.55n {high} 6n {high} 6.05n {low} 6.5n {low} 6.55n {high} 7n {high} 7.05n {low} 10n {low} 10.05n {high} 10.5n {high}
+ 10.55n {low} 13n {low} 13.05n {high} 14n {high} 14.05n {low} 16n {low} 16.05n {high} 16.5n {high} 16.55n {low} 17n {low} 17.05n {high}
+ 17.5n {high} 17.55n {low} 19n {low} 19.05n {high} 21n {high} 21.05n {low} 22n {low} 22.05n {high} 22.5n {high} 22.55n {low} 24n {low}
+ 24.05n {high} 24.5n {high} 24.55n {low} 25n {low} 25.05n {high} 26n {high} 26.05n {low} 27n {low} 27.05n {high} 28.5n {high}
+ 28.55n {low} 29n {low} 29.05n {high} 29.5n {high} 29.55n {low} 30n {low} 30.05n {high} 30.5n {high} 30.55n {low} 31.5n {low}
+ 31.55n {high} 34n {high} 34.05n {low} 34.5n {low} 34.55n {high} 35n {high} 35.05n {low} 37n {low} 37.05n {high} 38.5n {high}
+ 38.55n {low} 40n {low} 40.05n {high} 40.5n {high} 40.55n {low} 41.5n {low} 41.55n {high} 42n {high} 42.05n {low} 43n {low}
+ 43.05n {high} 44n {high} 44.05n {low} 44.5n {low} 44.55n {high} 45.5n {high} 45.55n {low} 46n {low} 46.05n {high} 46.5n {high}
+ 46.55n {low} 47n {low} 47.05n {high} 48n {high} 48.05n {low} 48.5n {low} 48.55n {high} 50.5n {high} 50.55n {low} 51n {low}
+ 51.05n {high} 52n {high} 52.05n {low} 53.5n {low} 53.55n {high} 54.5n {high} 54.55n {low} 55n {low} 55.05n {high} 55.5n {high}
+ 55.55n {low} 56.5n {low} 56.55n {high} 57n {high} 57.05n {low} 57.5n {low} 57.55n {high} 59n {high} 59.05n {low} 59.5n {low}
+ 59.55n {high} 61n {high} 61.05n {low} 62n {low} 62.05n {high} 63n {high} 63.05n {low} 64n {low} 64.05n {high} 64.5n {high} 64.55n {low}
+ 65n {low} 65.05n {high} 65.5n {high} 65.55n {low} 66n {low} 66.05n {high} 66.5n {high} 66.55n {low} 67n {low} 67.05n {high}
+ )
vdatan datan 0 pwl(
+ 0n {high} 5.5n {high} 5.55n {low} 6n {low} 6.05n {high} 6.5n {high} 6.55n {low} 7n {low} 7.05n {high} 10n {high} 10.05n {low} 10.5n {low}
+ 10.55n {high} 13n {high} 13.05n {low} 14n {low} 14.05n {high} 16n {high} 16.05n {low} 16.5n {low} 16.55n {high} 17n {high} 17.05n {low}
+ 17.5n {low} 17.55n {high} 19n {high} 19.05n {low} 21n {low} 21.05n {high} 22n {high} 22.05n {low} 22.5n {low} 22.55n {high} 24n {high}
+ 24.05n {low} 24.5n {low} 24.55n {high} 25n {high} 25.05n {low} 26n {low} 26.05n {high} 27n {high} 27.05n {low} 28.5n {low}
+ 28.55n {high} 29n {high} 29.05n {low} 29.5n {low} 29.55n {high} 30n {high} 30.05n {low} 30.5n {low} 30.55n {high} 31.5n {high}
+ 31.55n {low} 34n {low} 34.05n {high} 34.5n {high} 34.55n {low} 35n {low} 35.05n {high} 37n {high} 37.05n {low} 38.5n {low}
+ 38.55n {high} 40n {high} 40.05n {low} 40.5n {low} 40.55n {high} 41.5n {high} 41.55n {low} 42n {low} 42.05n {high} 43n {high}
+ 43.05n {low} 44n {low} 44.05n {high} 44.5n {high} 44.55n {low} 45.5n {low} 45.55n {high} 46n {high} 46.05n {low} 46.5n {low}
+ 46.55n {high} 47n {high} 47.05n {low} 48n {low} 48.05n {high} 48.5n {high} 48.55n {low} 50.5n {low} 50.55n {high} 51n {high}
+ 51.05n {low} 52n {low} 52.05n {high} 53.5n {high} 53.55n {low} 54.5n {low} 54.55n {high} 55n {high} 55.05n {low} 55.5n {low}
+ 55.55n {high} 56.5n {high} 56.55n {low} 57n {low} 57.05n {high} 57.5n {high} 57.55n {low} 59n {low} 59.05n {high} 59.5n {high}
+ 59.55n {low} 61n {low} 61.05n {high} 62n {high} 62.05n {low} 63n {low} 63.05n {high} 64n {high} 64.05n {low} 64.5n {low} 64.55n {high}
+ 65n {high} 65.05n {low} 65.5n {low} 65.55n {high} 66n {high} 66.05n {low} 66.5n {low} 66.55n {high} 67n {high} 67.05n {low}
+ )
rsourcep datap inp 50
rsourcen datan inn 50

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
.tran 5p 71n 0 20p

.control
run
let tap0 = v(t0p)-v(t0n)
let tap1 = v(t1p)-v(t1n)
let tap2 = v(t2p)-v(t2n)
let tap3 = v(t3p)-v(t3n)

* Each tap 0 crossing is paired with the first later crossing on the next tap. That holds while every gap stays well under one UI, so a gap over 400 ps fails the run.
let settle = 8n
let previous = settle
let count = 0
let sum01 = 0
let sum12 = 0
let sum23 = 0
let early = 1
let late = 0
let n = 1
dowhile n < 200
  let c0 = 0
  meas tran c0 when tap0=0 cross=$&n td=$&settle
  if c0 <= previous
    break
  end
  let c1 = 0
  meas tran c1 when tap1=0 cross=1 td=$&c0
  let c2 = 0
  meas tran c2 when tap2=0 cross=1 td=$&c1
  let c3 = 0
  meas tran c3 when tap3=0 cross=1 td=$&c2
  if c1 <= c0 | c2 <= c1 | c3 <= c2
    break
  end
  if c1-c0 > 400p | c2-c1 > 400p | c3-c2 > 400p
    echo taps_error = gap over 400 ps from swapped taps or a lost crossing
    quit 1
  end
  let sum01 = sum01+c1-c0
  let sum12 = sum12+c2-c1
  let sum23 = sum23+c3-c2
  let span = c3-c0
  if span < early
    let early = span
  end
  if span > late
    let late = span
  end
  let count = count+1
  let previous = c0
  let n = n+1
end

if count < 40
  echo taps_error = too few crossings $&count
  quit 1
end
let spacing01_ps = sum01/count*1e12
let spacing12_ps = sum12/count*1e12
let spacing23_ps = sum23/count*1e12
let jitter_ps = (late-early)*1e12
echo crossings = $&count
echo spacing01_ps = $&spacing01_ps
echo spacing12_ps = $&spacing12_ps
echo spacing23_ps = $&spacing23_ps
echo jitter_t0_t3_ps = $&jitter_ps
quit 0
.endc
.end
