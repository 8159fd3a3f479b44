* sp_lowgain: S-parameters of sugarmatch in low gain, and the step
.include ../spice/sugarmatch.spice

* supply and enable
Vdd vdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 1k

* LOWGAIN starts high, then the high-gain reference is taken with it low
Vlg lowgain_source 0 {vdd}
Rlg lowgain_source lowgain 1k

Xdut rfin rfout en lowgain vdd 0 sugarmatch

* 50 ohm ports
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1

* low gain
op
let idd_ma = -1000*i(vdd)
echo "idd_ma = $&idd_ma"
sp lin 991 0.1e9 10e9
let s11 = db(S_1_1)
let s21 = db(S_2_1)
let zin = 50*(1 + S_1_1)/(1 - S_1_1)
let rezin = real(zin)
let imzin = imag(zin)
meas sp s11_2400_db find s11 at=2.40e9
meas sp s11_2440_db find s11 at=2.44e9
meas sp s11_2480_db find s11 at=2.48e9
meas sp s21_2400_db find s21 at=2.40e9
meas sp s21_2440_db find s21 at=2.44e9
meas sp s21_2480_db find s21 at=2.48e9
meas sp rezin_ohm find rezin at=2.44e9
meas sp imzin_ohm find imzin at=2.44e9
let f_ghz = real(frequency)/1e9
let near = (f_ghz ge 2)*(f_ghz le 3)
let s11_near = s11*near + 100*(1 - near)
let s11_min_ghz = vecmax(f_ghz*(s11_near le vecmin(s11_near)))
echo "s11_min_ghz = $&s11_min_ghz"
let f_check = f_ghz[234]
wrdata sparams.txt S_1_1 S_2_1 S_1_2 S_2_2

* high gain in the same deck
alter vlg dc = 0
sp lin 991 0.1e9 10e9

* step and phase change at 2.44 GHz, the 235th point of the grid
let ratio = S_2_1[234]/sp1.S_2_1[234]
let gain_step_db = db(ratio)
let phase_step_deg = 180/pi*ph(ratio)
let high_db = db(S_2_1[234])
echo "high_s21_2440_db = $&high_db"
echo "gain_step_db = $&gain_step_db"
echo "phase_step_deg = $&phase_step_deg"
.endc
.end
