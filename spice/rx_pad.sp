* rx_pad
.subckt rx_pad padp padn vcm vdd vss

* termination, 50 ohm a side to vcm
xtermp padp vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25 m=4 $ four 200 ohm units, head plus body, 50.0 ohm at typical
xtermn padn vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25 m=4 $ four 200 ohm units, head plus body, 50.0 ohm at typical

* esd clamps
* Use the ESD variants, which replace the junction's near-zero internal series resistance with an explicit 1.1 ohm.
* The plain pd2nw_05v5 against an ideal vdd source stops ngspice's transient within its first picoseconds.
xesdnp vss padp sky130_fd_pr__diode_pw2nd_05v5_esd area=52 perim=36 $ 80 um2 of junction after the model's 1.54 factor, about 72 fF at 1.2 V
xesdnn vss padn sky130_fd_pr__diode_pw2nd_05v5_esd area=52 perim=36 $ 80 um2 of junction after the model's 1.54 factor, about 72 fF at 1.2 V
xesdpp padp vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=52 perim=36 $ 80 um2 of junction after the model's 1.54 factor, about 50 fF at 0.6 V reverse
xesdpn padn vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=52 perim=36 $ 80 um2 of junction after the model's 1.54 factor, about 50 fF at 0.6 V reverse

* pad metal
xpadcp padp vss sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ 73 fF of pad metal, the rest of the 200 fF after the clamps and the termination's 5 fF
xpadcn padn vss sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ 73 fF of pad metal, the rest of the 200 fF after the clamps and the termination's 5 fF

* vcm decoupling
xdecap vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=4 $ 3.9 pF holds vcm against the divider's high source impedance

.ends rx_pad
