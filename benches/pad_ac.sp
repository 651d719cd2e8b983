Differential return loss at the receiver pads with the CTLE, its bias and the wire attached, worst over the boost codes

* supply, reference and codes, ring held
vdd vdd 0 {vdd}
iref vdd iref dc 50u
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 {vdd}
vfine0 fine0 0 0
vfine1 fine1 0 0
vfine2 fine2 0 0
vfine3 fine3 0 0
vfine4 fine4 0 0
vfine5 fine5 0 0
vfine6 fine6 0 0
vfine7 fine7 0 {vdd}
vboost0 boost0 0 {vdd}
vboost1 boost1 0 {vdd}
vboost2 boost2 0 {vdd}
vstart start 0 {vdd}

* differential drive
* The source resistance is -50 ohm a side so that 2*v(padp,padn)-1 is the inverse of the reflection coefficient against 100 ohm, and the minimum return loss is a plain minimum of vdb.
* The 1 F blocks keep the negative resistance out of the operating point, where it would nearly cancel the termination.
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac -0.5
cblockp srcp midp 1
cblockn srcn midn 1
rsrcp midp padp -50
rsrcn midn padn -50

* pad, equaliser and bias as in rx_slice, the line as the equaliser's load
xpad padp padn vcm vdd 0 rx_pad
xctle padp padn ctp ctn boost0 boost1 boost2 vbn_ctle vdd 0 ctle
xbias iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ vbn vbn_ctle vbn_buf vbn_smp vbn_clk vcm vdd 0 bias
xline ctp ctn t0p t0n t1p t1n t2p t2n t3p t3n clkp clkn vbn vbn_buf start vdd 0 delay_ring

* wire estimates of rx_slice
cw_padp padp 0 9f
cw_padn padn 0 9f
cw_ctp ctp 0 6f
cw_ctn ctn 0 6f
cw_vbn_ctle vbn_ctle 0 45f

* inverse reflection coefficient
edouble double 0 padp padn 2
vunit inverse double dc 0 ac -1

* The drawn line sits at its balanced point, where gmin stepping failed at ff, -40 C and the transient fallback
* let the negative source resistors lift the pads to 3 V. 1 Tohm shunts let source stepping converge.
.options rshunt=1e12

* every boost code, since the switched capacitors change the input pairs' bootstrapping
.control
save v(inverse)
let supply = @vdd[dc]
set worst = 1e9
set worst_code = -1
foreach high 0 1
  foreach middle 0 1
    foreach low 0 1
      alter vboost2 = $high * supply
      alter vboost1 = $middle * supply
      alter vboost0 = $low * supply
      ac dec 100 10meg 1g
      meas ac rl_code_db min vdb(inverse) from=10meg to=1g
      let code = 4 * $high + 2 * $middle + $low
      if rl_code_db < $worst
        set worst = "$&rl_code_db"
        set worst_code = "$&code"
      end
    end
  end
end
if $worst_code < 0
  echo "no boost code gave a return loss"
else
  echo "rl_min_db = $worst"
  echo "rl_worst_boost = $worst_code"
end
.endc

.end
