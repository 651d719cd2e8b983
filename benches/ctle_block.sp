CTLE gain and peaking at one boost code

.param code=4

* supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 {2*vdd/3}
vbiasdd biasdd 0 {vdd}
ibias biasdd vbn_ctle 50u
xbias vbn_ctle vbn_ctle 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of the bias block's 50 uA diode

* boost code
vboost0 boost0 0 {vdd*(code-2*floor(code/2))}
vboost1 boost1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vboost2 boost2 0 {vdd*floor(code/4)}

* differential input at vcm
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac -0.5

xctle inp inn outp outn boost0 boost1 boost2 vbn_ctle vdd 0 ctle

* buffer input and wire
cloadp outp 0 30f
cloadn outn 0 30f

* output difference
* The unity-gain E source gives .meas a single node for the differential gain.
ediff diff 0 outp outn 1

.ac dec 50 1meg 10g

* ngspice does not save a node named only inside vdb() of a measure, so save it explicitly.
.save v(diff)
.meas ac gain_dc_db find vdb(diff) at=1meg
.meas ac gain_1g_db find vdb(diff) at=1g
.meas ac peaking_db param='gain_1g_db-gain_dc_db'

.end
