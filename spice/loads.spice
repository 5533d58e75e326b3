.subckt loads vdd if_p if_n vss
* LOAD RESISTORS
* 432 ohm a side from two parallel bars of about 864 ohm with their heads, drawn ABAB between dummies.
* 1.3 mA drops 0.56 V, and with the 1 kohm half of the IF load R_eff is 302 ohm.
xrp0 vdd if_p vss sky130_fd_pr__res_high_po_1p41 l=2.63
xrp1 vdd if_p vss sky130_fd_pr__res_high_po_1p41 l=2.63
xrn0 vdd if_n vss sky130_fd_pr__res_high_po_1p41 l=2.63
xrn1 vdd if_n vss sky130_fd_pr__res_high_po_1p41 l=2.63
.ends loads
