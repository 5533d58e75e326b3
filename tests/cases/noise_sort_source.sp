noise sort, quad fingers with the IF pin on their source terminal
* Stand-ins for the kit devices: each channel is a resistor from drain to source, so every
* density at the IF pin is known. The sort reads the width parameters only.
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1
rchannel d s 2k
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
rchannel d s 2k
.ends

* QUAD, ITS DUMMY AND THE CORE AROUND IT
.subckt switches common out lo vss
xm1 common lo out vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.45
xm2 common lo out vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.45
xdummy vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.45
.ends

.subckt core out bias vss
xquad vss out bias vss switches
xdac out bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xreplica bias bias tap vss sky130_fd_pr__nfet_01v8_lvt w=3.9 l=0.45
rtap tap vss 1k
rload out vss 2k
.ends

* BENCH
vin in 0 dc 0 ac 1
rrfp in if_p 1k
xdut if_p bias 0 core
vbias bias 0 dc 0.5

.control
set filetype=ascii
noise v(if_p) vin lin 1 45e6 45e6 1
setplot noise1
write sort.raw
.endc
.end
