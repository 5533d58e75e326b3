.subckt transconductor gate_p gate_n src_p src_n drain_p drain_n vb_rf vss
* RF PAIR
* nfet_01v8 L 0.15 at 27 uA/um, 1.3 mA a side: gm/ID 9.9 at tt, 8.4 at ff_hot, 10.4 at ss_cold
* (tables). Wider than the first cut for more gm at ff_hot, where the gain is lowest.
xmp drain_p gate_p sp vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=6.96 pd=50.3 ps=50.3
xmn drain_n gate_n sn vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=6.96 pd=50.3 ps=50.3

* EFFECTIVE FT
* The MIM from gate to source brings the pair's fT down to about 1.9 GHz at tt, so
* the gain and IIP3 are set by the match and not by the bare device.
xcexp gate_p sp sky130_fd_pr__cap_mim_m3_1 w=21 l=21   ; 0.9 pF, down from 1.35 pF to trade P1dB for gain
xcexn gate_n sn sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* DEGENERATION RESISTORS
* li1 at 12.2 ohm/sq, so the contacts of a poly bar do not add to its 8 ohm once drawn
rdp sp src_p sky130_fd_pr__res_generic_l1 w=6 l=3.9   ; 8 ohm, the R of the RL degeneration
rdn sn src_n sky130_fd_pr__res_generic_l1 w=6 l=3.9

* GATE BIAS
xrbp vb_rf gate_p vss sky130_fd_pr__res_high_po_0p69 l=9.7   ; 5 kohm: 30 ns with the DC block, and still 16 times the gate's source
xrbn vb_rf gate_n vss sky130_fd_pr__res_high_po_0p69 l=9.7

.ends transconductor
