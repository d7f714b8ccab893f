v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay of the comparator for 20 mV of overdrive past each trip point of its own corner. Written by xschem/brownout_comp/make_benches.py} -120 -300 0 0 0.4 0.4 {}
C {brownout_comp.sym} 400 0 0 0 {name=xdut}
C {capa.sym} 640 60 0 0 {name=Cload m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {vsource.sym} 40 -40 0 0 {name=Vsupply value="\{vdd\}" savecurrent=false}
C {vsource.sym} 140 -40 0 0 {name=Vinn value=0.3 savecurrent=false}
C {vsource.sym} 240 -40 0 0 {name=Vinp value="pwl(0 0.22 20u 0.38 40u 0.22)" savecurrent=false}
C {lab_pin.sym} 400 -80 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 80 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} 320 -40 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 40 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} 480 0 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 640 30 0 1 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 640 90 0 1 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 40 -70 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -10 0 0 {name=l9 sig_type=std_logic lab=GND}
C {lab_pin.sym} 140 -70 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 140 -10 0 0 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} 240 -70 0 0 {name=l12 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 -10 0 0 {name=l13 sig_type=std_logic lab=GND}
C {code_shown.sym} -120 220 0 0 {name=MODELS only_toplevel=true
value="* models and supply for runs outside signoff, which sets its own
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} 400 220 0 0 {name=MEASURE only_toplevel=true
value=".control
* trip points at this corner
tran 10n 40u 0 10n
let half = 0.5*v(vdd)[0]
let input_mv = (v(inp) - v(inn))*1e3
meas tran trip_rise_mv find input_mv when v(out)=$&half rise=1
meas tran trip_fall_mv find input_mv when v(out)=$&half fall=1
* The levels go into variables, since the vectors stay behind in this run's plot.
let below = 0.3 + (trip_fall_mv - 20)/1e3
let above = 0.3 + (trip_rise_mv + 20)/1e3
let fall_at = 0.3 + trip_fall_mv/1e3
let rise_at = 0.3 + trip_rise_mv/1e3
set below = $&below
set above = $&above
set fall_at = $&fall_at
set rise_at = $&rise_at
set half = $&half
* steps of 1 ns from 80 mV above inn past the lower trip point, and back past the upper one
alter @vinp[pwl] = [ 0 0.38 200n 0.38 201n $below 600n $below 601n $above 1u $above ]
tran 0.2n 1u 0 0.2n
meas tran input_fall_s when v(inp)=$fall_at fall=1 from=200n to=202n
meas tran output_fall_s when v(out)=$half fall=1 from=200n to=600n
meas tran input_rise_s when v(inp)=$rise_at rise=1 from=600n to=602n
meas tran output_rise_s when v(out)=$half rise=1 from=600n to=1u
* settled output before the first step and after each
meas tran high_before find v(out) at=199n
meas tran low_after find v(out) at=599n
meas tran high_after find v(out) at=999n
let supply = v(vdd)[0]
let error_before = abs(high_before - supply)
let error_low = abs(low_after)
let error_high = abs(high_after - supply)
let error_first = error_before - (error_before - error_low)*(error_low gt error_before)
let worst_error = error_first - (error_first - error_high)*(error_high gt error_first)
let level_error_mv = worst_error*1e3
let tpd_fall_ns = (output_fall_s - input_fall_s)*1e9
let tpd_rise_ns = (output_rise_s - input_rise_s)*1e9
print tpd_fall_ns
print tpd_rise_ns
print level_error_mv
.endc
"}
