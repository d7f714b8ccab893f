* Common-mode and differential gain of the open-loop OTA by DC transfer functions, the second method beside the cmrr bench
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
Vsupply vdd 0 {vdd}
Vcommon cm 0 0.3
Vplus inp cm 0
Vminus inn cm 0
xdut vdd 0 inp inn out miller_ota
Cload out 0 2p
* A separate follower finds the inn of the operating point.
Vfollower_supply follower_vdd 0 {vdd}
xfollower follower_vdd 0 cm follower_out follower_out miller_ota
.control
* bias inn where the follower puts it
op
let inn_offset = v(follower_out) - 0.3
alter vminus dc = inn_offset
op
let out_error_mv = (v(out) - v(follower_out))*1e3
print out_error_mv
* gains from each source
tf v(out) vcommon
set common_run = $curplot
tf v(out) vplus
set plus_run = $curplot
tf v(out) vminus
let acm = {$common_run}.transfer_function
let adm = ({$plus_run}.transfer_function - transfer_function)/2
let cmrr_db = db(adm/acm)
let adm_db = db(adm)
let acm_db = db(acm)
print cmrr_db
print adm_db
print acm_db
.endc
.end
