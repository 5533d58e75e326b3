.subckt comparator if_p if_n comp_clk comp vdd vss

* INPUT FILTER
* The 5 kohm and 0.5 pF pole sits at 64 MHz, so the LO at 855 MHz falls by 24 dB and the step
* after a trim code change settles within the 25 ns before evaluation.
xrf_p if_p in_p vss sky130_fd_pr__res_high_po_0p69 l=9.5    $ 390 ohm head plus 9.5 um at 491 ohm/um, 5.06 kohm
xrf_n if_n in_n vss sky130_fd_pr__res_high_po_0p69 l=9.5    $ 390 ohm head plus 9.5 um at 491 ohm/um, 5.06 kohm
xcf_p in_p vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7         $ 0.5 pF at 2 fF/um2, holds the kickback to about 0.1 V
xcf_n in_n vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7         $ 0.5 pF at 2 fF/um2, holds the kickback to about 0.1 V

* TAIL
xtail tail comp_clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 177 uA/um at Vgs 1.8 V (tt, L 0.5), so about 180 uA a side at the start

* INPUT PAIR
* Pelgrom with the kit's 3.36 mV um and its geometry factor of 1.06 at L 1 gives 0.89 mV for each
* 16 um2 unit, and 0.63 mV for the difference of two groups of four. The drawn comparator with
* 8 um2 units read 1.22 mV of sigma over 100 draws at ff_hot, where 16 um2 read 0.73 mV, because
* the higher gm/ID also raises the gain ahead of the latch.
xin_p1 drain_p in_p tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ gm/ID 12.5 at 2.3 uA/um (tt, L 1.0, Vgs 0.72 V)
xin_p2 drain_p in_p tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ gm/ID 12.5 at 2.3 uA/um (tt, L 1.0, Vgs 0.72 V)
xin_p3 drain_p in_p tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ gm/ID 12.5 at 2.3 uA/um (tt, L 1.0, Vgs 0.72 V)
xin_p4 drain_p in_p tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ gm/ID 12.5 at 2.3 uA/um (tt, L 1.0, Vgs 0.72 V)
xin_n1 drain_n in_n tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ gm/ID 12.5 at 2.3 uA/um (tt, L 1.0, Vgs 0.72 V)
xin_n2 drain_n in_n tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ gm/ID 12.5 at 2.3 uA/um (tt, L 1.0, Vgs 0.72 V)
xin_n3 drain_n in_n tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ gm/ID 12.5 at 2.3 uA/um (tt, L 1.0, Vgs 0.72 V)
xin_n4 drain_n in_n tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ gm/ID 12.5 at 2.3 uA/um (tt, L 1.0, Vgs 0.72 V)

* CROSS-COUPLED LATCH
* The gain ahead of the latch divides the latch NMOS mismatch. It was 5.0 on the first drawing,
* with 8 um2 input units and W 4 here, so W 8 halves the NMOS share of the variance.
xlatch_np out_n out_p drain_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ gm/ID 11.2 at 6.6 uA/um (tt, L 0.5, Vgs 0.775 V), 2.8 mV of dVth
xlatch_nn out_p out_n drain_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ gm/ID 11.2 at 6.6 uA/um (tt, L 0.5, Vgs 0.775 V), 2.8 mV of dVth
xlatch_pp out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ gm/ID 7.8 at 3.8 uA/um (tt, L 0.5, Vsg 1.2 V)
xlatch_pn out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ gm/ID 7.8 at 3.8 uA/um (tt, L 0.5, Vsg 1.2 V)

* PRECHARGE
xpre_op out_p comp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 111 uA/um at Vsg 1.8 V (tt, L 0.15)
xpre_on out_n comp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 111 uA/um at Vsg 1.8 V (tt, L 0.15)
xpre_dp drain_p comp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 111 uA/um at Vsg 1.8 V (tt, L 0.15)
xpre_dn drain_n comp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 111 uA/um at Vsg 1.8 V (tt, L 0.15)

* OUTPUT INVERTERS
* Both inverters start every evaluation with their output low, so the latch sees the same load on
* each side whatever the last decision was. Driving the SR latch directly left 1.3 mV of offset.
xinv_pp set out_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 111 against 404 uA/um (tt, L 0.15), threshold below mid-supply
xinv_pn set out_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 111 against 404 uA/um (tt, L 0.15), threshold below mid-supply
xinv_np reset out_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 111 against 404 uA/um (tt, L 0.15), threshold below mid-supply
xinv_nn reset out_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 111 against 404 uA/um (tt, L 0.15), threshold below mid-supply

* SR LATCH
xq_p1 q_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ two in series, twice the NMOS width
xq_p2 q qb q_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ two in series, twice the NMOS width
xq_n1 q reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ 404 uA/um at Vgs 1.8 V (tt, L 0.15)
xq_n2 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ 404 uA/um at Vgs 1.8 V (tt, L 0.15)
xqb_p1 qb_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ two in series, twice the NMOS width
xqb_p2 qb q qb_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ two in series, twice the NMOS width
xqb_n1 qb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ 404 uA/um at Vgs 1.8 V (tt, L 0.15)
xqb_n2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ 404 uA/um at Vgs 1.8 V (tt, L 0.15)

* OUTPUT BUFFER
xbuf_p comp qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 111 against 404 uA/um (tt, L 0.15), near-equal edges
xbuf_n comp qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 404 uA/um at Vgs 1.8 V (tt, L 0.15)

.ends comparator
