* Source coils of the RF pair, off the drawn core. Each coil is a lumped
* model with Q = 10 at 900 MHz, so its series resistance is omega L / 10.
.subckt degeneration_coils src_p src_n tail
.param ldeg = 3.2n        ; omega_T,eff L near 38 ohm, so R_in stays near 50 ohm with R_deg
.param rloss = {2 * 3.14159265 * 900e6 * ldeg / 10}

* COILS
lp src_p coil_p {ldeg}
rp coil_p tail {rloss}
ln src_n coil_n {ldeg}
rn coil_n tail {rloss}
.ends degeneration_coils
