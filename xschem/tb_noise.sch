v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input-referred noise of the OTA as a follower at 0.3 V with 2 pF} -120 -300 0 0 0.4 0.4 {}
T {The noise analysis refers the noise at out to Vin. ngspice's meas reads only
AC, DC, transient and S-parameter plots, so an AC run on the same grid carries
the spectrum for the measures.} -120 -260 0 0 0.25 0.25 {}
N 400 -120 400 -80 {lab=vdd}
N 400 80 400 120 {lab=GND}
N 260 -40 320 -40 {lab=inp}
N 480 0 560 0 {lab=out}
N 560 0 640 0 {lab=out}
N 640 0 640 30 {lab=out}
N 560 0 560 160 {lab=out}
N 240 160 560 160 {lab=out}
N 240 40 240 160 {lab=out}
N 240 40 320 40 {lab=out}
N 40 -100 40 -70 {lab=vdd}
N 40 -10 40 20 {lab=GND}
N 140 -100 140 -70 {lab=inp}
N 140 -10 140 20 {lab=GND}
C {miller_ota.sym} 400 0 0 0 {name=xdut}
C {lab_pin.sym} 400 -120 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} 400 120 0 0 {name=l1 lab=GND}
C {lab_pin.sym} 260 -40 0 0 {name=p2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 0 0 1 {name=p3 sig_type=std_logic lab=out}
C {capa.sym} 640 60 0 0 {name=Cload m=1 value=2p footprint=1206 device="ceramic capacitor"}
C {gnd.sym} 640 90 0 0 {name=l4 lab=GND}
C {vsource.sym} 40 -40 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 40 -100 0 0 {name=p4 sig_type=std_logic lab=vdd}
C {gnd.sym} 40 20 0 0 {name=l2 lab=GND}
C {vsource.sym} 140 -40 0 0 {name=Vin value="dc 0.3 ac 1" savecurrent=false}
C {lab_pin.sym} 140 -100 0 0 {name=p5 sig_type=std_logic lab=inp}
C {gnd.sym} 140 20 0 0 {name=l3 lab=GND}
C {code_shown.sym} -120 220 0 0 {name=MODELS only_toplevel=true
value="* models and supply for runs outside signoff, which sets its own
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} 400 220 0 0 {name=MEASURE only_toplevel=true
value=".control
* input-referred spectrum, as a density in V/rtHz
noise v(out) vin dec 20 1k 100meg
setplot previous
set noise_run = $curplot
* AC run on the same grid, which meas can read
ac dec 20 1k 100meg
let vn = \{$noise_run\}.inoise_spectrum
meas ac vn_1mhz find vn at=1e6
meas ac vn_10khz find vn at=1e4
meas ac gain_1mhz find vm(out) at=1e6
meas ac gain_10khz find vm(out) at=1e4
* We divide by a 0/1 mask of the gain so that a cell that does not follow fails,
* because ngspice floors the squared gain at 1e-20 and would print a huge figure.
let vn_1mhz_nv = 1e9*vn_1mhz/(gain_1mhz gt 1e-3)
let vn_10khz_nv = 1e9*vn_10khz/(gain_10khz gt 1e-3)
print vn_1mhz_nv
print vn_10khz_nv
.endc
"}
