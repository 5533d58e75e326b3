.subckt loads_iq vdd if_p if_n vss
* LOAD RESISTORS
* 780 ohm a side from two parallel bars of about 1560 ohm with their heads, drawn ABAB between
* dummies. Each path takes half the branch current on average, 0.64 mA a node, so the drop is
* 0.50 V, and with the 1 kohm half of the IF load R_eff is 438 ohm. 864 ohm, the mixer's drop,
* left the quad 163 mV at ss, 85 C, 1.62 V with high resistors and the gain at 7.8 dB there.
xrp0 vdd if_p vss sky130_fd_pr__res_high_po_1p41 l=5.6
xrp1 vdd if_p vss sky130_fd_pr__res_high_po_1p41 l=5.6
xrn0 vdd if_n vss sky130_fd_pr__res_high_po_1p41 l=5.6
xrn1 vdd if_n vss sky130_fd_pr__res_high_po_1p41 l=5.6

* COMMON-MODE CAPACITORS
* While its LO window is open a node takes the whole 1.28 mA branch current, so each node
* carries about 0.6 mA of common mode at 1.71 GHz. 1 pF to vdd holds its dip near 0.05 V,
* where the wiring's 0.1 to 0.2 pF alone let it reach 0.4 V and put the quad in triode.
xccp if_p vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22   ; 1.0 pF
xccn if_n vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends loads_iq
