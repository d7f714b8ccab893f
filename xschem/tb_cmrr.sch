v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode and differential gain of the open-loop OTA at 1 kHz with 2 pF} -120 -340 0 0 0.4 0.4 {}
T {Lhold closes the loop at DC, so out sits near 0.3 V as in the follower. At 1 kHz
Lhold is 6.3 TOhm and Chold 0.16 mOhm, so inn follows drive and only 2.5e-17 of out
reaches it, while Lhold loads out with 0.16 pS against the 13 nS of the 2 pF.
Vplus and Vminus split the differential drive into plus and minus 0.5 V, so the
differential run has no common-mode part and each gain comes from its own run.} -120 -300 0 0 0.25 0.25 {}
N 400 -120 400 -80 {lab=vdd}
N 400 80 400 120 {lab=GND}
N 260 -40 320 -40 {lab=inp}
N 260 40 320 40 {lab=inn}
N 480 0 560 0 {lab=out}
N 560 0 640 0 {lab=out}
N 560 0 560 30 {lab=out}
N 40 -100 40 -70 {lab=vdd}
N 40 -10 40 20 {lab=GND}
N 40 140 40 170 {lab=cm}
N 40 230 40 260 {lab=GND}
N 160 140 160 170 {lab=inp}
N 160 230 160 260 {lab=cm}
N 280 140 280 170 {lab=cm}
N 280 230 280 260 {lab=drive}
N 400 140 400 170 {lab=drive}
N 400 230 400 260 {lab=inn}
N 520 140 520 170 {lab=out}
N 520 230 520 260 {lab=inn}
C {miller_ota.sym} 400 0 0 0 {name=xdut}
C {lab_pin.sym} 400 -120 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} 400 120 0 0 {name=l1 lab=GND}
C {lab_pin.sym} 260 -40 0 0 {name=p2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 260 40 0 0 {name=p3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 0 0 1 {name=p4 sig_type=std_logic lab=out}
C {capa.sym} 560 60 0 0 {name=Cload m=1 value=2p footprint=1206 device="ceramic capacitor"}
C {gnd.sym} 560 90 0 0 {name=l2 lab=GND}
C {vsource.sym} 40 -40 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 40 -100 0 0 {name=p5 sig_type=std_logic lab=vdd}
C {gnd.sym} 40 20 0 0 {name=l3 lab=GND}
C {vsource.sym} 40 200 0 0 {name=Vcommon value="dc 0.3 ac 0" savecurrent=false}
C {lab_pin.sym} 40 140 0 0 {name=p6 sig_type=std_logic lab=cm}
C {gnd.sym} 40 260 0 0 {name=l4 lab=GND}
C {vsource.sym} 160 200 0 0 {name=Vplus value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 160 140 0 0 {name=p7 sig_type=std_logic lab=inp}
C {lab_pin.sym} 160 260 0 0 {name=p8 sig_type=std_logic lab=cm}
C {vsource.sym} 280 200 0 0 {name=Vminus value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 280 140 0 0 {name=p9 sig_type=std_logic lab=cm}
C {lab_pin.sym} 280 260 0 0 {name=p10 sig_type=std_logic lab=drive}
C {capa.sym} 400 200 0 0 {name=Chold m=1 value=1 footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} 400 140 0 0 {name=p11 sig_type=std_logic lab=drive}
C {lab_pin.sym} 400 260 0 0 {name=p12 sig_type=std_logic lab=inn}
C {ind.sym} 520 200 0 0 {name=Lhold m=1 value=1e9 footprint=1206 device="ideal inductor"}
C {lab_pin.sym} 520 140 0 0 {name=p13 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 260 0 0 {name=p14 sig_type=std_logic lab=inn}
C {code_shown.sym} -120 360 0 0 {name=MODELS only_toplevel=true
value="* models and supply for runs outside signoff, which sets its own
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} 400 360 0 0 {name=MEASURE only_toplevel=true
value=".control
* common-mode run
alter @vcommon[acmag] = 1
alter @vplus[acmag] = 0
alter @vminus[acmag] = 0
ac dec 10 100 10k
set common_run = $curplot
* differential run, half on each input
alter @vcommon[acmag] = 0
alter @vplus[acmag] = 0.5
alter @vminus[acmag] = 0.5
ac dec 10 100 10k
* each gain from the node voltages of its own run
let adm = v(out)/(v(inp)-v(inn))
let acm = \{$common_run\}.v(out)/((\{$common_run\}.v(inp)+\{$common_run\}.v(inn))/2)
let adm_mag_db = db(adm)
let acm_mag_db = db(acm)
meas ac adm_1khz_db find adm_mag_db at=1k
meas ac acm_1khz_db find acm_mag_db at=1k
* figures only from the measures, so a failed one is an error
let cmrr_db = adm_1khz_db - acm_1khz_db
let adm_db = adm_1khz_db
let acm_db = acm_1khz_db
print cmrr_db
print adm_db
print acm_db
.endc
"}
