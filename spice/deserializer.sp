* deserializer

* static latch, open while en is high
.subckt deserializer_latch d x y en enb vdd vss

* input gate
xpassn x en d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, node loads are a few fF
xpassp x enb d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, the nfet carries the falling edge

* forward inverter
xfwdn y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, drives one latch and an inverter
xfwdp y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the nfet for equal edges

* clocked keeper
xkeepp1 keepp y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, only holds the node
xkeepp2 x en keepp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, only holds the node
xkeepn2 x enb keepn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, only holds the node
xkeepn1 keepn y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, only holds the node

.ends deserializer_latch

* two-input nor for the bank clocks
.subckt deserializer_nor a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ the closing edge sets the capture instant, up to 16 latch gates and 15 fF of wire
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ the closing edge sets the capture instant, up to 16 latch gates and 15 fF of wire
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ stacked pair, the opening edge has half a period to spare
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ stacked pair, the opening edge has half a period to spare
.ends deserializer_nor

* one input's five latches and two outputs
.subckt deserializer_bit q older newer gate_a gate_ab gate_b gate_bb out_en out_enb vdd vss

* older bank
* The older sample moves into its shift latch on the newer bank's clock, so both samples reach the output latches together and no two latches in a row share a clock edge.
xbank_a q bank_a_x bank_a_y gate_a gate_ab vdd vss deserializer_latch
xshift_a bank_a_y shift_a_x shift_a_y gate_b gate_bb vdd vss deserializer_latch
xout_a shift_a_y out_a_x out_a_y out_en out_enb vdd vss deserializer_latch

* newer bank
xbank_b q bank_b_x bank_b_y gate_b gate_bb vdd vss deserializer_latch
xout_b bank_b_y out_b_x out_b_y out_en out_enb vdd vss deserializer_latch

* output drivers
* The newer bank's driver reads the latch's storage node, not its inverter, so that both outputs come out true after an even number of inversions.
xolder_n older out_a_y vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ the logic's 20 fF pin load, changed within 0.53 ns of clk250's fall at ss
xolder_p older out_a_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ twice the nfet for equal edges
xnewer_n newer out_b_x vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ the logic's 20 fF pin load, changed within 0.53 ns of clk250's fall at ss
xnewer_p newer out_b_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ twice the nfet for equal edges

.ends deserializer_bit

.subckt deserializer q0 q1 q2 q3 q4 q5 q6 q7 ck500 d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk250 vdd vss

* clock input
xckb_n ckb ck500 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ light load on the converter, drives two nors, the divider and the next inverter
xckb_p ckb ck500 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ twice the nfet for equal edges
xck_n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ drives only the divider
xck_p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ twice the nfet for equal edges

* divide by two on the falling edge
xmaster pre master_x master_y ck ckb vdd vss deserializer_latch
xslave_passn slave_x ckb master_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum, the slave sets clk250's delay
xslave_passp slave_x ck master_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum, the slave sets clk250's delay
xphase_n phase slave_x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ fan-out of about two into a nor, the predriver and a keeper
xphase_p phase slave_x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the nfet for equal edges
xslave_keepp1 slave_keepp phase vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, only holds the node
xslave_keepp2 slave_x ckb slave_keepp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, only holds the node
xslave_keepn2 slave_x ck slave_keepn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, only holds the node
xslave_keepn1 slave_keepn phase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, only holds the node

* bank clocks
* The phase changes only while ck500 is low, when both nors are held low, so the bank clocks cannot glitch.
xnor_a ckb phase gate_a vdd vss deserializer_nor
xnor_b ckb pre gate_b vdd vss deserializer_nor
xgate_ab_n gate_ab gate_a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ eight latch gates and 15 fF of wire
xgate_ab_p gate_ab gate_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ twice the nfet for equal edges
xgate_bb_n gate_bb gate_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sixteen latch gates and 15 fF of wire
xgate_bb_p gate_bb gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the nfet for equal edges

* clk250 driver
* The predriver's output is also the divider's feedback and the inverse phase for the bank clocks.
xpre_n pre phase vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ fan-out of about four into the output stage
xpre_p pre phase vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the nfet for equal edges
xclk_n clk250 pre vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 50 fF clock tree, 16 latch gates and wire, about 100 fF in all
xclk_p clk250 pre vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ twice the nfet for equal edges
xclkb_n clk250_b clk250 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ sixteen latch gates and wire
xclkb_p clk250_b clk250 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ twice the nfet for equal edges

* data bits, oldest first
* The output latches open while clk250 is low, so d and e change just after its falling edge.
xbit6 q6 d0 d4 gate_a gate_ab gate_b gate_bb clk250_b clk250 vdd vss deserializer_bit
xbit4 q4 d1 d5 gate_a gate_ab gate_b gate_bb clk250_b clk250 vdd vss deserializer_bit
xbit2 q2 d2 d6 gate_a gate_ab gate_b gate_bb clk250_b clk250 vdd vss deserializer_bit
xbit0 q0 d3 d7 gate_a gate_ab gate_b gate_bb clk250_b clk250 vdd vss deserializer_bit

* crossing bits, each ahead of its data bit
xbit7 q7 e0 e4 gate_a gate_ab gate_b gate_bb clk250_b clk250 vdd vss deserializer_bit
xbit5 q5 e1 e5 gate_a gate_ab gate_b gate_bb clk250_b clk250 vdd vss deserializer_bit
xbit3 q3 e2 e6 gate_a gate_ab gate_b gate_bb clk250_b clk250 vdd vss deserializer_bit
xbit1 q1 e3 e7 gate_a gate_ab gate_b gate_bb clk250_b clk250 vdd vss deserializer_bit

* clock runs along the eight bits, 0.15 fF/um
cw_gate_a gate_a vss 15f $ 100 um
cw_gate_ab gate_ab vss 15f $ 100 um
cw_gate_b gate_b vss 15f $ 100 um
cw_gate_bb gate_bb vss 15f $ 100 um
cw_clk250 clk250 vss 15f $ 100 um
cw_clk250_b clk250_b vss 15f $ 100 um

.ends deserializer
