v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop gain of the OTA as a follower at 0.3 V with 2 pF} -120 -300 0 0 0.4 0.4 {}
T {Vprobe and Iprobe break the loop between out and inn for AC only, as in
Tian's probe from "Striving for small-signal stability". One run injects a voltage
through Vprobe (plus side on out), the other a current into inn through Iprobe.
Middlebrook's relation 1/(1+T) = 1/(1+Tv) + 1/(1+Ti) then reduces to T = u/(1-u),
where u is v(inn) of the first run minus i(Vprobe) of the second.} -120 -260 0 0 0.25 0.25 {}
N 400 -120 400 -80 {lab=vdd}
N 400 80 400 120 {lab=GND}
N 260 -40 320 -40 {lab=inp}
N 480 0 560 0 {lab=out}
N 560 0 640 0 {lab=out}
N 560 0 560 30 {lab=out}
N 640 0 640 30 {lab=out}
N 640 90 640 200 {lab=inn}
N 240 200 640 200 {lab=inn}
N 240 40 240 200 {lab=inn}
N 240 40 320 40 {lab=inn}
N 240 200 240 230 {lab=inn}
N 40 -100 40 -70 {lab=vdd}
N 40 -10 40 20 {lab=GND}
N 140 -100 140 -70 {lab=inp}
N 140 -10 140 20 {lab=GND}
C {miller_ota.sym} 400 0 0 0 {name=xdut}
C {lab_pin.sym} 400 -120 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} 400 120 0 0 {name=l1 lab=GND}
C {lab_pin.sym} 260 -40 0 0 {name=p2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 0 0 1 {name=p3 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 40 0 0 {name=p6 sig_type=std_logic lab=inn}
C {capa.sym} 560 60 0 0 {name=Cload m=1 value=2p footprint=1206 device="ceramic capacitor"}
C {gnd.sym} 560 90 0 0 {name=l4 lab=GND}
C {vsource.sym} 640 60 0 0 {name=Vprobe value="dc 0 ac 0" savecurrent=false}
C {isource.sym} 240 260 2 0 {name=Iprobe value="dc 0 ac 0"}
C {gnd.sym} 240 290 0 0 {name=l5 lab=GND}
C {vsource.sym} 40 -40 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 40 -100 0 0 {name=p4 sig_type=std_logic lab=vdd}
C {gnd.sym} 40 20 0 0 {name=l2 lab=GND}
C {vsource.sym} 140 -40 0 0 {name=Vcm value=0.3 savecurrent=false}
C {lab_pin.sym} 140 -100 0 0 {name=p5 sig_type=std_logic lab=inp}
C {gnd.sym} 140 20 0 0 {name=l3 lab=GND}
C {code_shown.sym} -120 360 0 0 {name=MODELS only_toplevel=true
value="* models and supply for runs outside signoff, which sets its own
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} 400 360 0 0 {name=MEASURE only_toplevel=true
value=".control
* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 100 1 10g
set voltage_run = $curplot
* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 1 10g
* loop gain from both runs
let u = \{$voltage_run\}.v(inn) - i(vprobe)
let t = u/(1-u)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac gain_10hz_db find t_db at=10
meas ac unity_hz when t_db=0 fall=1
meas ac unity_deg find t_deg when t_db=0 fall=1
* figures only from the measures, so a failed one is an error
let dc_gain_db = gain_10hz_db
let gbw_mhz = unity_hz/1e6
let pm_deg = 180 + unity_deg
print dc_gain_db
print gbw_mhz
print pm_deg
* the loop gain for the fit of p2 and the zero, python -m naspole.loop_fit
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt re(t) im(t)
.endc
"}
