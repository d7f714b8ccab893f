* The follower with 2 pF stepped from 0.3 to 0.6 V and back: slew and settling of each edge
.include corner.spice
.include view.spice
xdut vdd 0 step out out miller_ota
Cload out 0 2p
Vstep step 0 dc 0.3 pwl(0 0.3 100n 0.3 101n 0.6 1100n 0.6 1101n 0.3)
Vsupply vdd 0 {vdd}

.control
tran 0.1n 2.1u 0 0.1n
meas tran rise_from find v(out) at=99n
meas tran rise_to find v(out) at=1099n
meas tran fall_from find v(out) at=1099n
meas tran fall_to find v(out) at=2099n
* slew between 20 and 80 percent of each edge
let rise_20 = rise_from + 0.2*(rise_to - rise_from)
let rise_80 = rise_from + 0.8*(rise_to - rise_from)
let fall_20 = fall_from + 0.2*(fall_to - fall_from)
let fall_80 = fall_from + 0.8*(fall_to - fall_from)
meas tran rise_20_s when v(out)=$&rise_20 rise=1 from=100n to=1099n
meas tran rise_80_s when v(out)=$&rise_80 rise=1 from=100n to=1099n
meas tran fall_20_s when v(out)=$&fall_20 fall=1 from=1100n to=2099n
meas tran fall_80_s when v(out)=$&fall_80 fall=1 from=1100n to=2099n
* last exit from the band of 0.1 percent of the step
let rise_outside = abs(v(out) - rise_to) - 0.3m
let fall_outside = abs(v(out) - fall_to) - 0.3m
meas tran rise_settle_s when rise_outside=0 cross=last from=100n to=1099n
meas tran fall_settle_s when fall_outside=0 cross=last from=1100n to=2099n
let slew_rise_vus = 0.6*(rise_to - rise_from)/(rise_80_s - rise_20_s)/1e6
let slew_fall_vus = 0.6*(fall_from - fall_to)/(fall_80_s - fall_20_s)/1e6
let settle_rise_ns = (rise_settle_s - 100n)*1e9
let settle_fall_ns = (fall_settle_s - 1100n)*1e9
print slew_rise_vus
print slew_fall_vus
print settle_rise_ns
print settle_fall_ns
.endc
.end
