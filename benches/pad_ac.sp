Differential return loss at the receiver pad

* supplies
vdd vdd 0 {vdd}
vcm vcm 0 {2*vdd/3}

* differential drive
* The source resistance is -50 ohm a side so that 2*v(padp,padn)-1 is the inverse of the reflection coefficient against 100 ohm, and .meas can take the minimum return loss directly.
* The 1 F blocks keep the negative resistance out of the operating point, where it would nearly cancel the termination.
vsrcp srcp vcm dc 0 ac 0.5
vsrcn srcn vcm dc 0 ac -0.5
cblockp srcp midp 1
cblockn srcn midn 1
rsrcp midp padp -50
rsrcn midn padn -50

xpad padp padn vcm vdd 0 rx_pad

* inverse reflection coefficient
edouble double 0 padp padn 2
vunit inverse double dc 0 ac -1

.ac dec 100 10meg 1g

* ngspice does not save a node named only inside vdb() of a measure, so save it explicitly.
.save v(inverse)
.meas ac rl_min_db min vdb(inverse) from=10meg to=1g

.end
