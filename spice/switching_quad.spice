.subckt switching_quad drain_p drain_n lo_p lo_n if_p if_n vb_lo vss
* LO QUAD
* nfet_01v8_lvt L 0.45 near gm/ID 10 at 0.65 mA (tt table: 13.5 uA/um at gm/ID 8.8, 6.2 uA/um at 12.6).
* The low-Vt device keeps vb_lo near 1.25 V at ss_cold, 1.62 V, where a PMOS source must still feed it.
xm1 if_p lop drain_p vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.45 nf=8 ad=9.28 as=9.28 pd=66.3 ps=66.3
xm2 if_n lon drain_p vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.45 nf=8 ad=9.28 as=9.28 pd=66.3 ps=66.3
xm3 if_p lon drain_n vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.45 nf=8 ad=9.28 as=9.28 pd=66.3 ps=66.3
xm4 if_n lop drain_n vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.45 nf=8 ad=9.28 as=9.28 pd=66.3 ps=66.3

* LO COUPLING
xccp lo_p lop sky130_fd_pr__cap_mim_m3_1 w=38 l=38   ; 2.9 pF, 64 ohm at 855 MHz against 0.9 pF of gates
xccn lo_n lon sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* GATE BIAS
xrbp vb_lo lop vss sky130_fd_pr__res_high_po_0p69 l=20   ; 10 kohm, 30 ns with the coupling capacitor
xrbn vb_lo lon vss sky130_fd_pr__res_high_po_0p69 l=20

.ends switching_quad
