* fixed: S11 of the LNA copy biased from a fixed current
.include ../spice/sugarmatch_fixed.spice

* The currents are the Ma and Mc leg currents of the constant-gm bias at tt
* (op bench, tt). They stay the same at every corner, as a fixed bias would.
.param i_leg=194u i_cas=92.5u

Vdd vdd 0 {vdd}
Ileg vdd vg {i_leg}
Icas vdd vcas {i_cas}

Xdut rfin rfout vg vcas vdd 0 sugarmatch_fixed

* 50 ohm ports
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
op
let idd_ma = -1000*i(vdd)
echo "idd_ma = $&idd_ma"

sp lin 11 2.35e9 2.45e9
let s11 = db(S_1_1)
let s21 = db(S_2_1)
let zin = 50*(1 + S_1_1)/(1 - S_1_1)
let rezin = real(zin)
let imzin = imag(zin)
meas sp s11_db find s11 at=2.4e9
meas sp s21_db find s21 at=2.4e9
meas sp rezin_ohm find rezin at=2.4e9
meas sp imzin_ohm find imzin at=2.4e9
.endc
.end
