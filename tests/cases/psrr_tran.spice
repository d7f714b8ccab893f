* Supply rejection of the follower at 1 MHz from a transient, the second method beside the psrr bench
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* 20 mV on the supply keeps the OTA linear, and out moves by tens of uV.
Vsupply vdd 0 dc {vdd} sin({vdd} 20m 1meg)
Vcm inp 0 0.3
xdut vdd 0 inp out out miller_ota
Cload out 0 2p
.control
* 20 cycles at 1000 steps each, fitted over the last 10
tran 1n 20u 0 1n
meas tran out_mean avg v(out) from=10u to=20u
meas tran vdd_mean avg v(vdd) from=10u to=20u
let w = 2*pi*1e6
let out_sin = (v(out) - out_mean)*sin(w*time)
let out_cos = (v(out) - out_mean)*cos(w*time)
let vdd_sin = (v(vdd) - vdd_mean)*sin(w*time)
let vdd_cos = (v(vdd) - vdd_mean)*cos(w*time)
meas tran out_s integ out_sin from=10u to=20u
meas tran out_c integ out_cos from=10u to=20u
meas tran vdd_s integ vdd_sin from=10u to=20u
meas tran vdd_c integ vdd_cos from=10u to=20u
* amplitudes at 1 MHz from the measures, so a failed one is an error
let psrr_tran_db = -db(sqrt(out_s^2 + out_c^2)/sqrt(vdd_s^2 + vdd_c^2))
print psrr_tran_db
.endc
.end
