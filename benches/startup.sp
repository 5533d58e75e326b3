start-up calibration and conversion of the whole mixer with the SAR logic
.include $ROOT/benches/schematics.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY RAMP AND REFERENCE
* The DC values serve the balance operating point, and the transient ramps from 0 V.
vsupply supply 0 dc {vdd} pwl(0 0 50n {vdd})
rsupply supply vdd 0.5
cdecap vdd 0 100p
vreference refsupply 0 dc {vdd} pwl(0 0 50n {vdd})
iref refsupply iref dc 100u pwl(0 0 50n 100u)

* RF PORT, -40 DBM THROUGHOUT
xport rf_p rf_n 0 rf_source

* LO, 0.6 V PEAK DIFFERENTIAL OPEN CIRCUIT, 50 OHM A SIDE
vlop losp 0 dc 0 sin(0 0.3 855e6)
vlon losn 0 dc 0 sin(0 -0.3 855e6)
rlop losp lo_p 50
rlon losn lo_n 50

* CLOCK AND RESET
* Rising clock edges fall at 5 ns + k * 50 ns. rst_n starts high for 0.5 ns, because the
* Icarus shim misses a reset that is low from time zero, and is released at 515 ns, 10 ns
* after an edge and once the gate bias networks have settled: in the release run at aeacc3b
* the IF offset at code 32, read over 22 ns from 550 ns, stood within 0.015 mV of the same
* record from 591 ns at every corner and draw. The first trial is evaluated 215 ns after
* the release, and the muted record starts 50 ns after it.
vclock clock 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
vreset reset 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 515n 0 515.1n {vdd})

* SAR LOGIC
.include $ROOT/benches/sar_cosim.spice

* The bridges drive through 200 ohm, which also keeps the solver off their ideal edges.
* The bridges are low at the operating point, so the hold sources lift trim5 and mute
* there to give code 32 with the mute on. They are 0 V throughout the transient.
rt5 t5_b t5_h 200
vhold5 t5_l t5_h dc {vdd} pwl(0 0 1n 0)
rt4 t4_b t4_l 200
rt3 t3_b t3_l 200
rt2 t2_b t2_l 200
rt1 t1_b t1_l 200
rt0 t0_b t0_l 200
rmt mute_b mute_h 200
vholdm mute_l mute_h dc {vdd} pwl(0 0 1n 0)
rdn done_b done 200
rck cclk_b cclk_l 200
cdn done 0 5f

* LOGIC TO ANALOG PINS THROUGH KIT CELLS
xt5 t5_l 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_1
xt4 t4_l 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xt3 t3_l 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xt2 t2_l 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xt1 t1_l 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xt0 t0_l 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xmt mute_l 0 0 vdd vdd mute sky130_fd_sc_hd__buf_8
xck cclk_l 0 0 vdd vdd comp_clk sky130_fd_sc_hd__buf_2

* MIXER AND IF LOAD
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk comp mixer
rifl if_p if_n 2k
cifl if_p if_n 1p
ccomp comp 0 5f


* KLU runs the extracted core faster than the default sparse solver.
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set balance = 0

* BALANCE OFFSET
* Icarus runs once in a process, so an operating point here would leave the SAR dead in the
* transient. A second ngspice solves it on a copy of this deck with balance set to 1, which
* keeps the seed and the device order and so the mismatch draw of this run. The copy drops
* the shell line, so it can never start a copy of its own. signoff names the deck run.sp in
* the run folder, and a missing balance.raw stops the run at load.
if $balance = 1
  op
  write balance.raw v(supply) v(vdd) v(iref) v(mute) v(done) v(if_p) v(if_n) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
  quit
end
shell sh -c "sed -e '/^shell /d' -e 's/^set balance .*/set balance = 1/' run.sp > balance.sp && ngspice -b balance.sp > balance.log 2>&1"

* Code 32 with the mute on, the LO sources at 0 V and the supply and reference at their DC values
load balance.raw
let rail = v(supply)
let low = 0.1 * rail
let high = 0.9 * rail
if (rail < 1.5) | (v(vdd) < 0.99 * rail) | (v(iref) < 0.3)
  echo "Error: the supply or the reference is not up at the balance operating point"
  quit 1
end
if (v(trim5) < high) | (v(mute) < high) | (v(done) > low)
  echo "Error: trim5 or mute is not held high at the balance operating point"
  quit 1
end
if (v(trim4) > low) | (v(trim3) > low) | (v(trim2) > low) | (v(trim1) > low) | (v(trim0) > low)
  echo "Error: a lower trim bit is high at the balance operating point"
  quit 1
end
let balance = 1000 * (v(if_p) - v(if_n))
echo "offset_balance_mv = $&balance"
destroy all

* START-UP
* done rises about 490 ns after the release, and the records after it end 82 ns later.
* The step is 20 ps: against 10 ps, the two tt draws kept their codes, their offsets
* within 0.001 mV and their gains within 0.02 dB, in half the time.
save rf_p rf_n if_p if_n clock reset done
tran 20p 1100n 0 20p
let rf = v(rf_p) - v(rf_n)
let ifd = v(if_p) - v(if_n)
let clk = v(clock)
let rst = v(reset)
let ready = v(done)
wrdata startup rf ifd clk rst ready
.endc
.end
