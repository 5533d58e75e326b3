.subckt rf_mute rf_p rf_n gate_p gate_n mute vdd vss
* SHUNTS AT THE PORT
* The port nodes sit at 0 V DC ahead of the DC block, so the shunts see the
* full gate drive at every corner. Their off capacitance is part of the match.
xmp rf_p mute vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=40 ad=46.4 as=46.4 pd=332 ps=332 ; R_on about 2 ohm with 1.62 V of gate drive
xmn rf_n mute vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=40 ad=46.4 as=46.4 pd=332 ps=332

* GATE SHORT
* The shunts alone leave the IF tone only 22 dB down, so a transmission gate also shorts
* the RF gates together. Both gates sit at vb_rf, so it moves no bias. The PMOS does the
* work there: Vsg is about 1.25 V while the NMOS has under 0.6 V of Vgs.
xtgp gate_p mute_b gate_n vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=23.2 pd=165 ps=165 ; about 25 ohm at tt
xtgn gate_p mute gate_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=41 ps=41

* MUTE COMPLEMENT
xinp mute_b mute vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xinn mute_b mute vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* WIRE LOAD
cwm mute vss 20f
cwmb mute_b vss 20f
.ends rf_mute
