* Kosrin tap preamplifier

* One per tap, ahead of that tap's MS and MSM samplers.
* Each follower sits in its own p-well inside deep n-well with its body on its source. That removes the body effect,
* so the follower's gain is near one and its gate capacitance is bootstrapped away, and it leaves the gain pair headroom at ss.
.subckt preamp dp dn op on vbn_smp vdd vss

* followers
xfollowp vdd dp fp fp sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 10 um2 for 2.5 mV of pair sigma
xfollown vdd dn fn fn sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 10 um2 for 2.5 mV of pair sigma
xsinkp fp vbn_smp vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ 0.3 mA, so the follower keeps up with the gain pair's input capacitance
xsinkn fn vbn_smp vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ 0.3 mA, so the follower keeps up with the gain pair's input capacitance

* gain stage
xloadp vdd op vss sky130_fd_pr__res_high_po w=1 l=7 $ about 2.65 kohm, for a gain of 3 at ss and 125 C
xloadn vdd on vss sky130_fd_pr__res_high_po w=1 l=7 $ about 2.65 kohm, for a gain of 3 at ss and 125 C
xpairp on fp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4.8 um2 for 3.5 mV of pair sigma, small so the follower sees little Miller load
xpairn op fn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4.8 um2 for 3.5 mV of pair sigma, small so the follower sees little Miller load
xtail tail vbn_smp vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ 0.3 mA at 10 uA/um

* well junctions
* The kit's p-well to deep n-well diode stalls the transient with its near-zero series resistance, so each
* follower's well junction is carried as an estimated capacitance to the deep n-well on vdd.
cj_wellp fp vdd 20f $ p-well to deep n-well, about 20 fF
cj_welln fn vdd 20f $ p-well to deep n-well, about 20 fF
.ends preamp
