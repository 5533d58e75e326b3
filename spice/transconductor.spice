.subckt transconductor gate_p gate_n src_p src_n drain_p drain_n vb_rf vss
* RF PAIR
* nfet_01v8 L 0.15 at gm/ID 9.2 (tt table: 30.9 uA/um, vgs 0.875 V, fT 58 GHz), 1.3 mA a side
xmp drain_p gate_p sp vss sky130_fd_pr__nfet_01v8 w=43.2 l=0.15 nf=8 ad=6.26 as=6.26 pd=45.5 ps=45.5
xmn drain_n gate_n sn vss sky130_fd_pr__nfet_01v8 w=43.2 l=0.15 nf=8 ad=6.26 as=6.26 pd=45.5 ps=45.5

* EFFECTIVE FT
* The MIM from gate to source brings the pair's fT down to about 1.2 GHz, so
* the gain and IIP3 are set by the match and not by the bare device.
xcexp gate_p sp sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcexn gate_n sn sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* DEGENERATION RESISTORS
xrdp sp src_p sky130_fd_pr__res_generic_po w=6 l=1    ; 8 ohm, the R of the RL degeneration
xrdn sn src_n sky130_fd_pr__res_generic_po w=6 l=1

* GATE BIAS
xrbp vb_rf gate_p vss sky130_fd_pr__res_high_po w=0.69 l=9.7   ; 5 kohm: 30 ns with the DC block, and still 16 times the gate's source
xrbn vb_rf gate_n vss sky130_fd_pr__res_high_po w=0.69 l=9.7

* WIRE LOAD
cwsp sp vss 15f
cwsn sn vss 15f
.ends transconductor
