.subckt loads vdd if_p if_n vss
* LOAD RESISTORS
* 440 ohm a side: 1.3 mA drops 0.57 V, and with the 1 kohm half of the IF load R_eff is 305 ohm
xrp vdd if_p vss sky130_fd_pr__res_high_po w=2.85 l=2.6
xrn vdd if_n vss sky130_fd_pr__res_high_po w=2.85 l=2.6
.ends loads
