.subckt tail_bias vdd iref tail vb_rf vb_lo nbias vss
* REFERENCE DIODE
* nfet_01v8 L 0.5 near gm/ID 15 (tt table: 2.4 uA/um at gm/ID 15, 4.88 at 12.6), so the tail
* stays saturated under the 2 LO ripple of its node with 0.3 V of Vds
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2

* TAIL
* 26 times the reference, 2.6 mA for the pair
xmtail tail iref vss vss sky130_fd_pr__nfet_01v8 w=1040 l=0.5 nf=104 ad=150.8 as=150.8 pd=1072 ps=1072

* PMOS MIRROR FEED
* 40 uA from the reference into the PMOS diode
xmpf pref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
* pfet_01v8 L 0.5 at gm/ID 12 (tt table: 1.49 uA/um), so the sources to vb_lo keep 0.3 V at ss_cold
xmpd pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.5 nf=3 ad=3.92 as=3.92 pd=27.9 ps=27.9
* Twice the current into vb_rf, which must charge both DC blocks at power-up
xmprf vb_rf pref vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=0.5 nf=6 ad=7.83 as=7.83 pd=55.7 ps=55.7
xmplo vb_lo pref vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.5 nf=3 ad=3.92 as=3.92 pd=27.9 ps=27.9
* 17.8 uA into the DAC reference. 20 uA put the step at 1.65 mV on some draws at ff, -20 C,
* 1.98 V with high resistors, over the 1.5 mV that the trim allows.
xmpdac nbias pref vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=3 ad=1.74 as=1.74 pd=12.9 ps=12.9

* RF GATE REPLICA
* One RF device at the pair's current density (80 uA in 2.96 um) over 4.5 kohm, so vb_rf
* is Vgs above a 0.34 V tail node and tracks Vth.
xmrrf vb_rf vb_rf rtl vss sky130_fd_pr__nfet_01v8 w=2.96 l=0.15 nf=1 ad=0.86 as=0.86 pd=6.5 ps=6.5
xrtl rtl vss vss sky130_fd_pr__res_high_po_0p69 l=8.3

* LO GATE REPLICA
* One quad device at its balance density (40 uA in 3.9 um) over 15.1 kohm, which stands for
* the tail node plus 0.25 V across the RF pair.
xmrlo vb_lo vb_lo rqd vss sky130_fd_pr__nfet_01v8_lvt w=3.9 l=0.45 nf=1 ad=1.13 as=1.13 pd=8.4 ps=8.4
xrqd rqd vss vss sky130_fd_pr__res_high_po_0p69 l=30

* DAC REFERENCE
* Ten DAC units at 1.78 uA each make nbias for the 63 units in the DAC.
xmd0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd5 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd6 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd7 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd8 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd9 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DECOUPLING
xcdrf vb_rf vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcdlo vb_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdn nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends tail_bias
