v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Step response of the OTA as a follower with 2 pF, 0.3 V up and back down} -120 -300 0 0 0.4 0.4 {}
T {The levels lie inside the window where a DC sweep of the follower keeps
the loop gain above 40 dB at every corner (DR11 of the design review).
Each measure names its edge: the rising one between t_rise and t_rise + t_hold,
the falling one between t_fall and t_fall + t_hold.} -120 -260 0 0 0.25 0.25 {}
N 400 -120 400 -80 {lab=vdd}
N 400 80 400 120 {lab=GND}
N 260 -40 320 -40 {lab=inp}
N 480 0 560 0 {lab=out}
N 560 0 560 160 {lab=out}
N 240 160 560 160 {lab=out}
N 240 40 240 160 {lab=out}
N 240 40 320 40 {lab=out}
N 560 0 640 0 {lab=out}
N 640 0 640 30 {lab=out}
N 40 -100 40 -70 {lab=vdd}
N 40 -10 40 20 {lab=GND}
N 140 -100 140 -70 {lab=inp}
N 140 -10 140 20 {lab=GND}
C {miller_ota.sym} 400 0 0 0 {name=xdut}
C {lab_pin.sym} 400 -120 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} 400 120 0 0 {name=l1 lab=GND}
C {lab_pin.sym} 260 -40 0 0 {name=p2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 560 0 0 1 {name=p3 sig_type=std_logic lab=out}
C {capa.sym} 640 60 0 0 {name=Cload m=1 value=2p footprint=1206 device="ceramic capacitor"}
C {gnd.sym} 640 90 0 0 {name=l4 lab=GND}
C {vsource.sym} 40 -40 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 40 -100 0 0 {name=p4 sig_type=std_logic lab=vdd}
C {gnd.sym} 40 20 0 0 {name=l2 lab=GND}
C {vsource.sym} 140 -40 0 0 {name=Vin value="dc \{v_low\} pwl(0 \{v_low\} \{t_rise\} \{v_low\} \{t_rise+t_edge\} \{v_high\} \{t_fall\} \{v_high\} \{t_fall+t_edge\} \{v_low\})" savecurrent=false}
C {lab_pin.sym} 140 -100 0 0 {name=p5 sig_type=std_logic lab=inp}
C {gnd.sym} 140 20 0 0 {name=l3 lab=GND}
C {code_shown.sym} -120 220 0 0 {name=MODELS only_toplevel=true
value="* models and supply for runs outside signoff, which sets its own
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} -120 360 0 0 {name=STEP only_toplevel=true
value="* step levels and times, handed to the control section as vectors
.param v_low=0.3 v_high=0.6 t_rise=100n t_fall=1100n t_edge=1n t_hold=1u
.csparam v_low=\{v_low\}
.csparam v_high=\{v_high\}
.csparam t_rise=\{t_rise\}
.csparam t_fall=\{t_fall\}
.csparam t_hold=\{t_hold\}
"}
C {code_shown.sym} 400 220 0 0 {name=MEASURE only_toplevel=true
value=".control
* Tighter tolerances, since the loop gain comes from the slope of the DC sweep.
option reltol=1e-5 vntol=1e-9
* loop gain of the follower over the step
dc vin 0 1.2 5m
let slope = deriv(v(out))
let gain_db = db(abs(slope/(1 - slope)) + 1e-30)
* least gain of the two levels and the points between them, since a window from
* v_low to v_high can leave out its last point by rounding
meas dc gain_low find gain_db at=$&v_low
meas dc gain_high find gain_db at=$&v_high
meas dc gain_inside min gain_db from=$&v_low to=$&v_high
let gain_ends = gain_low - (gain_low - gain_high)*(gain_high lt gain_low)
let step_gain_db = gain_ends - (gain_ends - gain_inside)*(gain_inside lt gain_ends)
print step_gain_db
* The window of 40 dB around the step. Where a level of the step lies outside it, its measure
* fails and prints nothing, which the configuration's may_fail allows, and step_gain_db shows the miss.
meas dc linear_low_v when gain_db=40 rise=last to=$&v_low
meas dc linear_high_v when gain_db=40 fall=1 from=$&v_high
* step of a fixed count of points
let t_stop = max(t_rise, t_fall) + t_hold
tran 0.1n $&t_stop 0 0.1n
let rise_start = t_rise - 1n
let rise_end = t_rise + t_hold - 1n
let fall_start = t_fall - 1n
let fall_end = t_fall + t_hold - 1n
meas tran rise_from find v(out) at=$&rise_start
meas tran rise_to find v(out) at=$&rise_end
meas tran fall_from find v(out) at=$&fall_start
meas tran fall_to find v(out) at=$&fall_end
meas tran pbias_rise_from find v(xdut.pbias) at=$&rise_start
meas tran pbias_fall_from find v(xdut.pbias) at=$&fall_start
* slew between 20 and 80 percent of each edge
let rise_20 = rise_from + 0.2*(rise_to - rise_from)
let rise_80 = rise_from + 0.8*(rise_to - rise_from)
let fall_20 = fall_from + 0.2*(fall_to - fall_from)
let fall_80 = fall_from + 0.8*(fall_to - fall_from)
meas tran rise_20_s when v(out)=$&rise_20 rise=1 from=$&t_rise to=$&rise_end
meas tran rise_80_s when v(out)=$&rise_80 rise=1 from=$&t_rise to=$&rise_end
meas tran fall_20_s when v(out)=$&fall_20 fall=1 from=$&t_fall to=$&fall_end
meas tran fall_80_s when v(out)=$&fall_80 fall=1 from=$&t_fall to=$&fall_end
* last exit from the band of 0.1 percent of the step around each level
let band = 1e-3*(v_high - v_low)
let rise_outside = abs(v(out) - rise_to) - band
let fall_outside = abs(v(out) - fall_to) - band
meas tran rise_settle_s when rise_outside=0 cross=last from=$&t_rise to=$&rise_end
meas tran fall_settle_s when fall_outside=0 cross=last from=$&t_fall to=$&fall_end
* kick of the bias line on each edge
let pbias_rise_dev = abs(v(xdut.pbias) - pbias_rise_from)
let pbias_fall_dev = abs(v(xdut.pbias) - pbias_fall_from)
meas tran pbias_rise_max max pbias_rise_dev from=$&t_rise to=$&rise_end
meas tran pbias_fall_max max pbias_fall_dev from=$&t_fall to=$&fall_end
* figures only from the measures, so a failed one is an error
let slew_rise_vus = 0.6*(rise_to - rise_from)/(rise_80_s - rise_20_s)/1e6
let slew_fall_vus = 0.6*(fall_from - fall_to)/(fall_80_s - fall_20_s)/1e6
let settle_rise_ns = (rise_settle_s - t_rise)*1e9
let settle_fall_ns = (fall_settle_s - t_fall)*1e9
let error_high_mv = (rise_to - v_high)*1e3
let error_low_mv = (fall_to - v_low)*1e3
let pbias_kick_rise_mv = pbias_rise_max*1e3
let pbias_kick_fall_mv = pbias_fall_max*1e3
print slew_rise_vus
print slew_fall_vus
print settle_rise_ns
print settle_fall_ns
print error_high_mv
print error_low_mv
print pbias_kick_rise_mv
print pbias_kick_fall_mv
* both edges under the names of the rows
let slew_vus = slew_rise_vus
print slew_vus
let slew_vus = slew_fall_vus
print slew_vus
let settle_ns = settle_rise_ns
print settle_ns
let settle_ns = settle_fall_ns
print settle_ns
.endc
"}
