* Behavioural stand-ins for the slice's blocks, same names and ports, for closing the lane on behaviour
* Never part of the transistor lane: make lane-behavioural runs the lane deck with these in place of the cells.

* CML stage whose tail current in mA is the voltage on ctl; the load follows the current so the swing stays 300 mV
.subckt sb_stage ip in op on ctl vdd vss params: c=68f
bp op vss i = 1m*max(v(ctl),1e-3)*0.5*(1 - tanh(v(ip,in)/0.08))
bn on vss i = 1m*max(v(ctl),1e-3)*0.5*(1 + tanh(v(ip,in)/0.08))
blp vdd op i = v(vdd,op)*1m*max(v(ctl),1e-3)/0.3
bln vdd on i = v(vdd,on)*1m*max(v(ctl),1e-3)/0.3
cp op vss {c}
cn on vss {c}
.ends sb_stage

.subckt sb_cell ip in op on ctl vdd vss
x1 ip in mp mn ctl vdd vss sb_stage
x2 mp mn op on ctl vdd vss sb_stage
.ends sb_cell

* pad: termination and pad capacitance
.subckt rx_pad padp padn vcm vdd vss
rp padp vcm 50
rn padn vcm 50
cp padp vss 200f
cn padn vss 200f
cvcm vcm vss 5p
.ends rx_pad

* one zero and two poles, the zero moved down by the boost code
.subckt ctle inp inn outp outn boost0 boost1 boost2 vbn_ctle vdd vss
bcode code vss v = u(v(boost0)-0.9) + 2*u(v(boost1)-0.9) + 4*u(v(boost2)-0.9)
bz vss x i = 0.3m*(v(inp,inn) + (200p + 150p*v(code))*ddt(v(inp,inn)))
rx x vss 1k
cx x vss 53f
by vss y i = 1m*v(x)
ry y vss 1k
cy y vss 32f
bop outp vss v = v(vdd) - 0.25 + 0.25*tanh(2*v(y)/0.5)
bon outn vss v = v(vdd) - 0.25 - 0.25*tanh(2*v(y)/0.5)
.ends ctle

* line and ring on one tail line, with the current in mA as vbn's voltage
.subckt delay_ring inp inn t0p t0n t1p t1n t2p t2n t3p t3n clkp clkn vbn vbn_buf start vdd vss
vfix fix vss dc 0.5
xpre inp inn bp bn fix vdd vss sb_stage c=20f
xbuf bp bn t0p t0n vbn vdd vss sb_cell
xl1 t0p t0n l1p l1n vbn vdd vss sb_cell
xl2 l1p l1n t1p t1n vbn vdd vss sb_cell
xl3 t1p t1n l3p l3n vbn vdd vss sb_cell
xl4 l3p l3n t2p t2n vbn vdd vss sb_cell
xl5 t2p t2n l5p l5n vbn vdd vss sb_cell
xl6 l5p l5n t3p t3n vbn vdd vss sb_cell
xr1 r8n r8p r1p r1n vbn vdd vss sb_cell
xr2 r1p r1n r2p r2n vbn vdd vss sb_cell
xr3 r2p r2n r3p r3n vbn vdd vss sb_cell
xr4 r3p r3n r4p r4n vbn vdd vss sb_cell
xr5 r4p r4n r5p r5n vbn vdd vss sb_cell
xr6 r5p r5n r6p r6n vbn vdd vss sb_cell
xr7 r6p r6n r7p r7n vbn vdd vss sb_cell
xr8 r7p r7n r8p r8n vbn vdd vss sb_cell
bhold r1p vss i = 1m*u(v(start)-0.9)
bclkp clkp vss v = v(r4p)
bclkn clkn vss v = v(r4n)
.ends delay_ring

* codes to tail current: 5 % band steps, 256 ppm fine steps at the 500 MHz code
.subckt bias iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ vbn vbn_ctle vbn_buf vbn_smp vbn_clk vcm vdd vss
riref iref vss 10k
bband band vss v = u(v(band0)-0.9) + 2*u(v(band1)-0.9) + 4*u(v(band2)-0.9) + 8*u(v(band3)-0.9)
bfine fine vss v = u(v(fine0)-0.9) + 2*u(v(fine1)-0.9) + 4*u(v(fine2)-0.9) + 8*u(v(fine3)-0.9)
+ + 16*u(v(fine4)-0.9) + 32*u(v(fine5)-0.9) + 64*u(v(fine6)-0.9) + 128*u(v(fine7)-0.9)
bvbn vbn vss v = 0.130 + 0.0115*v(band) + 0.00006*v(fine)
* fixed lines at the transistor cells' density of 10 uA per um
ictle vdd vbn_ctle dc 50u
ibuf vdd vbn_buf dc 50u
ismp vdd vbn_smp dc 50u
iclk vdd vbn_clk dc 50u
xdctle vbn_ctle vbn_ctle vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
xdbuf vbn_buf vbn_buf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
xdsmp vbn_smp vbn_smp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
xdclk vbn_clk vbn_clk vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
rtop vdd vcm 20k
rbot vcm vss 40k
.ends bias

.subckt clock_buffer inp inn ckp ckn vbn_clk vdd vss
vfix fix vss dc 1
x1 inp inn mp mn fix vdd vss sb_stage c=30f
x2 mp mn ckp ckn fix vdd vss sb_stage c=60f
.ends clock_buffer

* latch open while ckp is above ckn, regenerating while it is below
.subckt cml_latch dp dn ckp ckn qp qn vbn_smp vdd vss
bs s vss v = 0.5*(1 + tanh(v(ckp,ckn)/0.05))
bx vss x i = 1m*(v(s)*(0.3*tanh(v(dp,dn)/0.05) - v(x)) + (1 - v(s))*(0.3*tanh(3*v(x)/0.3) - v(x)))
cx x vss 20f
bqp qp vss v = v(vdd) - 0.15 + v(x)/2
bqn qn vss v = v(vdd) - 0.15 - v(x)/2
.ends cml_latch

.subckt sampler dp dn ckp ckn qp qn vbn_smp vdd vss
xmaster dp dn ckn ckp mp mn vbn_smp vdd vss cml_latch
xslave mp mn ckp ckn qp qn vbn_smp vdd vss cml_latch
.ends sampler

.subckt cml2cmos inp inn out vbn_smp vdd vss
bo o vss v = v(vdd)*0.5*(1 + tanh(v(inp,inn)/0.03))
ro o out 1k
co out vss 20f
.ends cml2cmos

* CMOS latch open while ck is high (pol=1) or low (pol=-1)
.subckt sb_latch d ck q vdd vss params: pol=1
bs s vss v = 0.5*(1 + tanh({pol}*(v(ck) - v(vdd)/2)/0.05))
bx vss q i = 1m*(v(s)*(v(d) - v(q)) + (1 - v(s))*(v(vdd)*0.5*(1 + tanh((v(q) - v(vdd)/2)/0.05)) - v(q)))
cq q vss 20f
.ends sb_latch

* flop on the falling edge of ck that loads only while en is high
.subckt sb_capture d en ck q vdd vss
bm dm vss v = v(en) > v(vdd)/2 ? v(d) : v(q)
xm dm ck m vdd vss sb_latch pol=1
xs m ck q vdd vss sb_latch pol=-1
.ends sb_capture

.subckt deserializer q0 q1 q2 q3 q4 q5 q6 q7 ck500 d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk250 vdd vss
* divide by two on the rising edge
bnd nd vss v = v(vdd) - v(clk250)
xdm nd ck500 dm vdd vss sb_latch pol=-1
xds dm ck500 clk250 vdd vss sb_latch pol=1
bev even vss v = v(vdd) - v(clk250)

* bank a while clk250 is low, bank b while it is high
xa0 q6 even ck500 a0 vdd vss sb_capture
xa1 q4 even ck500 a1 vdd vss sb_capture
xa2 q2 even ck500 a2 vdd vss sb_capture
xa3 q0 even ck500 a3 vdd vss sb_capture
xa4 q7 even ck500 a4 vdd vss sb_capture
xa5 q5 even ck500 a5 vdd vss sb_capture
xa6 q3 even ck500 a6 vdd vss sb_capture
xa7 q1 even ck500 a7 vdd vss sb_capture
xb0 q6 clk250 ck500 b0 vdd vss sb_capture
xb1 q4 clk250 ck500 b1 vdd vss sb_capture
xb2 q2 clk250 ck500 b2 vdd vss sb_capture
xb3 q0 clk250 ck500 b3 vdd vss sb_capture
xb4 q7 clk250 ck500 b4 vdd vss sb_capture
xb5 q5 clk250 ck500 b5 vdd vss sb_capture
xb6 q3 clk250 ck500 b6 vdd vss sb_capture
xb7 q1 clk250 ck500 b7 vdd vss sb_capture

* words out on the falling edge of clk250
bon on vss v = v(vdd)
xo0 a0 on clk250 d0 vdd vss sb_capture
xo1 a1 on clk250 d1 vdd vss sb_capture
xo2 a2 on clk250 d2 vdd vss sb_capture
xo3 a3 on clk250 d3 vdd vss sb_capture
xo4 b0 on clk250 d4 vdd vss sb_capture
xo5 b1 on clk250 d5 vdd vss sb_capture
xo6 b2 on clk250 d6 vdd vss sb_capture
xo7 b3 on clk250 d7 vdd vss sb_capture
xo8 a4 on clk250 e0 vdd vss sb_capture
xo9 a5 on clk250 e1 vdd vss sb_capture
xo10 a6 on clk250 e2 vdd vss sb_capture
xo11 a7 on clk250 e3 vdd vss sb_capture
xo12 b4 on clk250 e4 vdd vss sb_capture
xo13 b5 on clk250 e5 vdd vss sb_capture
xo14 b6 on clk250 e6 vdd vss sb_capture
xo15 b7 on clk250 e7 vdd vss sb_capture
.ends deserializer
