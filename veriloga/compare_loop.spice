* The follower at 0.3 V with 2 pF, broken at inn: supply current, offset and loop gain
.include corner.spice
.include view.spice
xdut vdd 0 common inn out miller_ota
Cload out 0 2p
Vprobe out inn dc 0 ac 0
Iprobe 0 inn dc 0 ac 0
Vcommon common 0 0.3
Vsupply vdd 0 {vdd}

.control
op
let idd_ua = -i(vsupply)*1e6
let vos_mv = (v(out) - v(common))*1e3
print idd_ua
print vos_mv

* loop gain from a voltage and a current injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 100 1 10g
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 1 10g
let u = {$voltage_run}.v(inn) - i(vprobe)
let t = u/(1 - u)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac gain_db find t_db at=10
meas ac unity_hz when t_db=0 fall=1
meas ac unity_deg find t_deg when t_db=0 fall=1
let gbw_mhz = unity_hz/1e6
let pm_deg = 180 + unity_deg
print gbw_mhz
print pm_deg
.endc
.end
