* The follower at 0.3 V with 2 pF: input-referred noise at 10 kHz and 1 MHz
.include corner.spice
.include view.spice
xdut vdd 0 in out out miller_ota
Cload out 0 2p
Vin in 0 dc 0.3 ac 1
Vsupply vdd 0 {vdd}

.control
noise v(out) vin dec 20 1k 10meg
setplot previous
set noise_run = $curplot
* an AC run on the same grid, which meas can read
ac dec 20 1k 10meg
let density = {$noise_run}.inoise_spectrum
meas ac vn_10khz find density at=1e4
meas ac vn_1mhz find density at=1e6
let noise_10khz_nv = vn_10khz*1e9
let noise_1mhz_nv = vn_1mhz*1e9
print noise_10khz_nv
print noise_1mhz_nv
.endc
.end
