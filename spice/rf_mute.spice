.subckt rf_mute rf_p rf_n gate_p gate_n mute vdd vss
* SHUNTS AT THE PORT
* The port nodes sit at 0 V DC ahead of the DC block, so the shunts see the
* full gate drive at every corner. Their off capacitance is part of the match.
xmp rf_p mute vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=40 ad=52.8 as=52.8 pd=333.2 ps=333.2 ; R_on about 2 ohm with 1.62 V of gate drive
xmn rf_n mute vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=40 ad=52.8 as=52.8 pd=333.2 ps=333.2

* GATE SHORT
* The shunts alone leave the IF tone only 22 dB down, so a transmission gate also shorts
* the RF gates together. Both gates sit at vb_rf, so it moves no bias. The PMOS does the
* work there: Vsg is about 1.25 V while the NMOS has under 0.6 V of Vgs.
* Both devices were narrowed from 160 um and 40 um once drawn. The drawn gate couples
* gate_p to gate_n by about 0.19 fF per um of width through its source and drain
* columns, which at full width cost 2.3 dB of S11 at ss_cold.
xtgp gate_p mute_b gate_n vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=19.4 as=19.4 pd=123.9 ps=123.9 ; about 40 ohm at tt
xtgn gate_p mute gate_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=6.2 as=6.2 pd=41.2 ps=41.2

* MUTE COMPLEMENT
xinp mute_b mute vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.24 as=0.66 pd=8.62 ps=4.33
xinn mute_b mute vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.62 as=0.33 pd=4.62 ps=2.33
.ends rf_mute
